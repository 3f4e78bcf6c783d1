# ============================================================================
# bench.py : model bench, block fits against the transistor load step
# ============================================================================
"""The sign-off's model bench.

Run from the project root by signoff as `python3 -m model.bench`, once for each
corner, with the corner's header and the cells' netlist in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. It simulates the blocks, fits the model's parameters, runs
the step bench's load step on the transistors and on the model, and prints the
figures as 'name = number'. Any failed run or fit ends it with exit status 1.
"""

import json
import os
import re

# One thread for the fits as for every simulation: with a threaded BLAS the
# booster fit can settle on another of its nearby minima from run to run.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks, fit
from model.blocks import BlockLogError
from model.fit import FitError

ROOT = Path.cwd()
STEP_DECK = ROOT / "benches" / "step.sp"
TOP_CELL = ROOT / "ip" / "chevlo.sp"
OSDI = ROOT / "build" / "model" / "chevlo.osdi"
SOURCE = ROOT / "model" / "chevlo.va"
WORKERS = 3
DUT_INCLUDE = ".include ../ip/chevlo.sp"
DUT_LINE = re.compile(r"^xdut\s+(vin\s+0\s+vref\s+range\s+vout)\s+chevlo\s*$", re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(RuntimeError):
    pass


# --- Runs ------------------------------------------------------------------------------

def run_deck(folder, name, text):
    """Write a deck into its own folder, run ngspice there, return (log, seconds)."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit status {done.returncode}")
    return log, seconds


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def sweep_values(deck, source):
    """Values of `source` in the deck's first two-source dc line that sweeps it second."""
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 9 and words[0] == "dc" and words[5] == source:
            first, last, step = (spice_number(w) for w in words[6:9])
            return np.arange(first, last + step / 2, step)
    raise BenchError(f"{deck.name}: no dc line sweeping {source} second")


def wire_loads():
    """Estimated wire loads of the top cell, by the node they load."""
    loads = {}
    for line in TOP_CELL.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw") and words[2] == "VSS":
            loads[words[1]] = loads.get(words[1], 0.0) + spice_number(words[3])
    if set(loads) != {"GATE", "FB", "VOUT"}:
        raise BenchError(f"top cell wire loads on {sorted(loads)}, GATE, FB and VOUT expected")
    return loads


# --- Fits ---------------------------------------------------------------------------------

def fit_pass_block(folder, log, vdd, ut):
    blocks.check_log(log, "pass")
    deck = blocks.DECKS / "pass.sp"
    vsd_values = sweep_values(deck, "vsd")
    params = {}
    for tag, prefix in (("high", "hi"), ("low", "lo")):
        vsg, (ivsd, _, _) = blocks.read_columns(folder / f"pass_dc_{tag}.txt", 3)
        pieces = blocks.split_restarts(vsg, len(vsd_values))
        current = -ivsd
        vsd = np.concatenate([np.full(len(p), v) for p, v in zip(pieces, vsd_values)])
        if np.median(current) <= 0:
            raise BlockLogError("pass: the array's current flows the wrong way")
        values, rms, worst = fit.fit_pass(vsg, vsd, current, ut)
        for name, value in zip([f"p{k}" for k in range(7)] + ["k0", "k1", "a", "b", "vt"], values):
            params[f"{prefix}_{name}"] = value
        params[f"{prefix}_pass_rms"] = rms

    caps = blocks.read_echo(log, "pass_cap")
    drains = blocks.read_echo(log, "pass_drain")
    if len(caps) != len(drains):
        raise BlockLogError("pass: gate and drain capacitance lines differ in number")
    for prefix, level in (("hi", vdd), ("lo", 0.0)):
        rows = [(c, d) for c, d in zip(caps, drains) if abs(c["range"] - level) < 1e-6]
        vsg = np.array([c["vsg"] for c, _ in rows])
        cgs = np.array([c["cgg"] - d["cgd"] for c, d in rows])
        c0, c1, centre, width = fit.fit_gate_capacitance(vsg, cgs)
        params.update({f"{prefix}_cg0": c0, f"{prefix}_cg1": c1, f"{prefix}_cgv": centre, f"{prefix}_cgw": width})
        params[f"{prefix}_cgd"] = float(np.median([d["cgd"] for _, d in rows]))
        if prefix == "hi":
            # lowest current only, where no transconductance leaks into the reading
            params["cdb"] = float(min(d["cdd"] - d["cgd"] for _, d in rows))
    return params


def fit_ea_block(folder, log):
    blocks.check_log(log, "ea")
    params, bounds = {}, []
    for tag, prefix in (("high", "hi"), ("low", "lo")):
        vfb, (igate, iload, isupply) = blocks.read_columns(folder / f"ea_dc_{tag}.txt", 3)
        pieces = blocks.split_restarts(vfb)
        loads, gms, sources, sinks, offsets, quiescent = [], [], [], [], [], []
        for piece in pieces:
            vd = vfb[piece] - 0.6
            isource, isink, gm, vos = fit.fit_tanh(vd, igate[piece])
            centre = piece[np.argmin(np.abs(vd))]
            loads.append(iload[centre])
            gms.append(gm)
            sources.append(isource)
            sinks.append(isink)
            offsets.append(vos)
            quiescent.append(-isupply[centre] - iload[centre])
        loads = np.array(loads)
        if (loads <= 0).any():
            raise BlockLogError("ea: a pass current that is not above zero")
        for name, values in (("gm", gms), ("isrc", sources), ("isnk", sinks)):
            for k, c in enumerate(fit.load_law(loads, values)):
                params[f"{prefix}_{name}{k}"] = c
        params[f"{prefix}_vos"] = float(np.median(offsets))
        levels = np.log(loads / fit.AMP_IREF)
        bounds.append((levels.min(), levels.max()))
        slope, intercept = np.polyfit(loads, quiescent, 1)
        params[f"{prefix}_iq0"], params[f"{prefix}_kq"] = intercept, slope

        vgate, (igate, iload, _) = blocks.read_columns(folder / f"ea_out_{tag}.txt", 3)
        conductances, crossings, out_loads = [], [], []
        for piece in blocks.split_restarts(vgate):
            use = piece[(vgate[piece] >= 0.5) & (vgate[piece] <= 1.4)]
            g, i0 = np.polyfit(vgate[use], igate[use], 1)
            conductances.append(max(-g, 1e-10))
            crossings.append(-i0 / g)
            out_loads.append(float(np.median(iload[piece])))
        go1, go0 = np.polyfit(out_loads, conductances, 1)
        params[f"{prefix}_go0"], params[f"{prefix}_go1"] = max(go0, 1e-10), max(go1, 0.0)
        params[f"{prefix}_vg0"] = float(np.median(crossings))
    cap = blocks.read_one(log, "ea_cap")
    params["cin"], params["cout"] = cap["cin"], cap["cout"]
    params["amp_lmin"] = float(min(low for low, _ in bounds))
    params["amp_lmax"] = float(max(high for _, high in bounds))
    return params


def fit_comp_block(folder, log, ut):
    blocks.check_log(log, "comp")
    cap = blocks.read_one(log, "comp_cap")
    supply = blocks.read_one(log, "comp_supply")
    if supply["isupply"] < 5e-6:
        raise BlockLogError("comp: the bias did not start in the operating point")
    runs = blocks.read_echo(log, "comp_run")
    time_axis, (igate, isense) = blocks.read_columns(folder / "comp_tran.txt", 2)
    pieces = blocks.split_restarts(time_axis, len(runs))
    records = [(run["k"], time_axis[p] - run["tedge"], igate[p], isense[p]) for run, p in zip(runs, pieces)]
    down, up, rms = fit.fit_booster(records, ut, cap["csense"])
    params = {f"d_{name}": value for name, value in down.items()}
    params.update({f"u_{name}": value for name, value in up.items()})
    params["boost_rms"] = rms
    params["cmiller"] = cap["cmiller"]
    params["cvout"] = cap["cvout"] - cap["cmiller"]
    params["cgate"] = cap["cgate"] - cap["cmiller"]
    params["boost_iq"] = supply["isupply"] - supply["ioff"]
    return params


def fit_div_block(folder, log):
    blocks.check_log(log, "div")
    dc = blocks.read_one(log, "div_dc")
    freq, (vfb, _) = blocks.read_complex(folder / "div_ac.txt", 2)
    rtop, rbottom, cdiv, cpar = fit.fit_divider(1.2, dc["vfb"], dc["iout"], freq, vfb)
    return {"rtop": rtop, "rbottom": rbottom, "cdiv": cdiv, "cfb": cpar}


# --- Model card ------------------------------------------------------------------------------

def model_card(params, name="chevlo_fit"):
    lines = [f".model {name} chevlo"]
    for key in sorted(params):
        lines.append(f"+ {key} = {params[key]:.10g}")
    return "\n".join(lines) + "\n"


def model_parameters(fits, loads, ut):
    """The card's parameters: every fitted value, with the top cell's wire loads
    and the booster's bias current added where they belong."""
    keep = {"ut": ut}
    for group in fits:
        keep.update({key: float(value) for key, value in group.items() if not key.endswith("_rms")})
    keep["cgate"] += loads["GATE"]
    keep["cvout"] += loads["VOUT"]
    keep["cfb"] += loads["FB"]
    keep["hi_iq0"] += keep.pop("boost_iq")
    return keep


# --- Step decks ---------------------------------------------------------------------------------

def transistor_step(header, netlist):
    text = STEP_DECK.read_text()
    if text.count(DUT_INCLUDE) != 1:
        raise BenchError("step.sp: the regulator's include line is not there exactly once")
    include = f".include {header}\n.include {netlist}\n.include {TOP_CELL}"
    return text.replace(DUT_INCLUDE, include)


def model_step(vdd, card_file):
    text = STEP_DECK.read_text()
    if text.count(DUT_INCLUDE) != 1 or len(DUT_LINE.findall(text)) != 1:
        raise BenchError("step.sp: the regulator's include or instance line is not there exactly once")
    title, rest = text.split("\n", 1)
    osdi = f".control\npre_osdi {OSDI}\n.endc\n"
    text = title + "\n" + osdi + f".param vdd = {vdd}\n" + rest
    text = text.replace(DUT_INCLUDE, f".include {card_file}\n.nodeset v(vout)=1.2")
    return DUT_LINE.sub(r"ndut   \1 chevlo_fit", text)


def undershoot(log, who):
    value = blocks.read_figure(log, "undershoot_mv")
    if value is None:
        raise BenchError(f"{who} step: no undershoot figure in its log")
    return value


# --- Main ------------------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"sign-off environment incomplete: {error}") from None
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI.relative_to(ROOT)} missing or older than its source: run make model")
    ut = fit.thermal_voltage(temp)
    loads = wire_loads()

    jobs = {"step_transistor": (work / "step_transistor", "step", transistor_step(header, netlist))}
    for block in blocks.BLOCKS:
        jobs[block] = (work / block, block, blocks.compose(block, header, netlist))
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(run_deck, *job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    fits = [
        fit_pass_block(work / "pass", results["pass"][0], vdd, ut),
        fit_ea_block(work / "ea", results["ea"][0]),
        fit_comp_block(work / "comp", results["comp"][0], ut),
        fit_div_block(work / "div", results["div"][0]),
    ]
    params = model_parameters(fits, loads, ut)
    card = work / "chevlo_fit.inc"
    card.write_text(model_card(params))
    corner = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp}
    (work / "chevlo_fit.json").write_text(json.dumps({"corner": corner, "parameters": params}, indent=1, sort_keys=True))

    model_log, model_seconds = run_deck(work / "step_model", "step", model_step(vdd, card))
    transistor_log, transistor_seconds = results["step_transistor"]
    blocks.check_log(model_log, "model step")
    blocks.check_log(transistor_log, "transistor step")
    model_mv = undershoot(model_log, "model")
    transistor_mv = undershoot(transistor_log, "transistor")

    print(f"model_undershoot_mv = {model_mv:.4g}")
    print(f"transistor_undershoot_mv = {transistor_mv:.4g}")
    print(f"undershoot_err_pct = {100 * abs(model_mv - transistor_mv) / transistor_mv:.4g}")
    for name in ("step_peak_v", "release_overshoot_mv"):
        model_value, transistor_value = blocks.read_figure(model_log, name), blocks.read_figure(transistor_log, name)
        if model_value is not None and transistor_value is not None:
            print(f"model_{name} = {model_value:.5g}")
            print(f"transistor_{name} = {transistor_value:.5g}")
    print(f"model_step_s = {model_seconds:.3g}")
    print(f"transistor_step_s = {transistor_seconds:.3g}")
    print(f"pass_fit_rms_pct = {100 * fits[0]['hi_pass_rms']:.3g}")
    print(f"booster_fit_rms = {fits[2]['boost_rms']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockLogError, FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
