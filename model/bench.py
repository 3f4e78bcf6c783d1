# ============================================================================
# bench.py : model bench, block fits against the transistor load step
# ============================================================================
"""The sign-off's model bench.

Run from the project root by signoff as `python3 -m model.bench`, once for each
corner, with the corner's header and the cells' netlist in $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. It simulates the blocks, fits the model's parameters, runs
the step bench's load step on the transistors and on the model, and prints the
figures as 'name = number'. Any failed run or fit ends it with exit status 1.
The runs and fits are jobs that start as soon as the jobs they need are done,
and jobs.txt in the run folder gives each one's start and seconds.
"""

import dataclasses
import json
import os
import re

# One thread for the fits as for every simulation: with a threaded BLAS the
# booster fit can settle on another of its nearby minima from run to run.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import multiprocessing
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from model import blocks, fit
from model.blocks import BlockLogError
from model.fit import FitError

ROOT = Path.cwd()
STEP_DECK = ROOT / "benches" / "step.sp"
TOP_CELL = ROOT / "ip" / "chevlo.sp"
COMP_CELL = ROOT / "ip" / "chevlo_comp.sp"
PASS_CELL = ROOT / "ip" / "chevlo_pass.sp"
OSDI = ROOT / "build" / "model" / "chevlo.osdi"
SOURCE = ROOT / "model" / "chevlo.va"
SPICE_WORKERS = 6
FIT_WORKERS = 3
DUT_INCLUDE = ".include ../ip/chevlo.sp"
DUT_LINE = re.compile(r"^xdut\s+(vin\s+0\s+vref\s+range\s+trim4\s+trim3\s+trim2\s+trim1\s+trim0\s+vout\s+ready)"
                      r"\s+chevlo\s*$", re.M)
CODE_INCLUDE = ".include trim_code16.sp"
CODE_DECK = ROOT / "benches" / "trim_code16.sp"
BENCH_INCLUDE = re.compile(r"^\.include ([\w.]+\.sp)$", re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(RuntimeError):
    pass


# each fit job's list of fit.Convergence, beside its parameters
CONVERGENCE = "convergence"


# --- Runs ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    folder: Path
    log: str
    seconds: float


def run_deck(folder, name, text, label):
    """Write a deck into its own folder, run ngspice there and check its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{label}: ngspice exit status {done.returncode}")
    blocks.check_log(log, label)
    return Run(folder, log, seconds)


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def _parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def _instance(cell, name):
    found = [line.split() for line in cell.read_text().splitlines() if line.split()[:1] == [name]]
    if len(found) != 1:
        raise BenchError(f"{cell.name}: {len(found)} lines of {name}, one expected")
    return found[0]


def _subckt(cell, name):
    """Words of each instance line of one subcircuit."""
    found = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?\n(.*?)^\.ends", cell.read_text())
    if not found:
        raise BenchError(f"{cell.name}: no subcircuit {name}")
    return [line.split() for line in found[1].splitlines() if line.split()[:1] and line[0] in "xX"]


def bound_ratios():
    """Array current at the bound's trip, in units of IBST, by range: the
    enabled array's width over the replica finger's, times the sink's units,
    each unit of xbns carrying IBST."""
    replica = _parameters(_instance(COMP_CELL, "xbnd"))
    sink = _parameters(_instance(COMP_CELL, "xbns"))
    top = _subckt(PASS_CELL, "chevlo_pass")
    direct = [words for words in top if re.fullmatch(r"xseg\d+", words[0])]
    switched = [words for words in top if words[-1] == "chevlo_pass_segment"]
    unit = sum(spice_number(_parameters(words)["w"]) for words in _subckt(PASS_CELL, "chevlo_pass_segment")
               if words[0] == "xseg")
    low = sum(spice_number(_parameters(words)["w"]) for words in direct if words[2] == "GATE")
    high = sum(spice_number(_parameters(words)["w"]) for words in direct) + len(switched) * unit
    if low <= 0:
        raise BenchError(f"{PASS_CELL.name}: no pass segment on GATE for the low range")
    if switched and unit <= 0:
        raise BenchError(f"{PASS_CELL.name}: chevlo_pass_segment holds no pass segment xseg")
    units = spice_number(sink.get("m", "1")) / spice_number(replica["w"])
    return {"hi": high * units, "lo": low * units}


def unit_ratio(name, unit):
    """Width of a comp cell device over that of the unit it copies, at the same length."""
    sizes = [_parameters(_instance(COMP_CELL, device)) for device in (name, unit)]
    if spice_number(sizes[0]["l"]) != spice_number(sizes[1]["l"]):
        raise BenchError(f"{COMP_CELL.name}: {name} and {unit} differ in length, so they set no ratio")
    width = [spice_number(size["w"]) * spice_number(size.get("m", "1")) for size in sizes]
    return width[0] / width[1]


def booster_ratios(ibst):
    """Hold-off and sink values that the comp cell sets as ratios, for the
    pull-down half, the pull-up half and the sink. xbr carries IBST, and
    xbfn the current of xbfp."""
    fixed = unit_ratio("xbfp", "xbr") * ibst
    down = {"rh": unit_ratio("xhu1", "xu4"), "irec": unit_ratio("xhu2", "xbfn") * fixed}
    up = {"rh": unit_ratio("xhd1", "xd4"), "irec": unit_ratio("xhd2", "xbr") * ibst}
    sink = {"n": unit_ratio("xsk3", "xsk2"), "rd": unit_ratio("xsk1", "xu4"),
            "rk": unit_ratio("xskk", "xd4"), "iz": unit_ratio("xskz", "xbfn") * fixed}
    return down, up, sink


# --- Fits ---------------------------------------------------------------------------------
# Each fit takes the runs that it needs, by job name.

GATE_SPAN = (0.5, 1.4)


def fit_pass_block(runs, vdd, ut):
    params, fits = {}, []
    for tag, prefix in (("high", "hi"), ("low", "lo")):
        vsg, (vsd, ivsd, _, _) = blocks.read_staircase(runs[f"pass_{tag}"].folder / f"pass_dc_{tag}.txt", 5)
        if vsg.min() > fit.PASS_VSG_LOW + 1e-6 or vsg.max() < fit.PASS_VSG_HIGH - 1e-6:
            raise BlockLogError(f"pass: the {tag} sweep does not cover the fitted span of V_SG")
        current = -ivsd
        if np.median(current) <= 0:
            raise BlockLogError("pass: the array's current flows the wrong way")
        values, rms, worst = fit.fit_pass(vsg, vsd, current, ut, fits)
        for name, value in zip([f"p{k}" for k in range(7)] + ["k0", "k1", "a", "b", "vt"], values):
            params[f"{prefix}_{name}"] = value
        params[f"{prefix}_pass_rms"] = rms

    log = runs["pass_cap"].log
    caps = blocks.read_echo(log, "pass_cap")
    drains = blocks.read_echo(log, "pass_drain")
    if len(caps) != len(drains):
        raise BlockLogError("pass: gate and drain capacitance lines differ in number")
    for prefix, level in (("hi", vdd), ("lo", 0.0)):
        rows = [(c, d) for c, d in zip(caps, drains) if abs(c["range"] - level) < 1e-6]
        vsg = np.array([c["vsg"] for c, _ in rows])
        cgs = np.array([c["cgg"] - d["cgd"] for c, d in rows])
        c0, c1, centre, width = fit.fit_gate_capacitance(vsg, cgs, fits)
        params.update({f"{prefix}_cg0": c0, f"{prefix}_cg1": c1, f"{prefix}_cgv": centre, f"{prefix}_cgw": width})
        params[f"{prefix}_cgd"] = float(np.median([d["cgd"] for _, d in rows]))
        if prefix == "hi":
            # lowest current only, where no transconductance leaks into the reading
            params["cdb"] = float(min(d["cdd"] - d["cgd"] for _, d in rows))
    params[CONVERGENCE] = [dataclasses.replace(entry, fit=name) for entry, name
                           in zip(fits, ("pass_high", "pass_low", "gate_capacitance_high", "gate_capacitance_low"))]
    return params


def fit_ea_block(runs):
    params, bounds, log = {}, [], []
    for tag, prefix in (("high", "hi"), ("low", "lo")):
        vfb, (igate, iload, isupply) = blocks.read_staircase(runs[f"ea_dc_{tag}"].folder / f"ea_dc_{tag}.txt", 4)
        pieces = blocks.split_restarts(vfb)
        loads, gms, sources, sinks, offsets, quiescent = [], [], [], [], [], []
        for piece in pieces:
            vd = vfb[piece] - 0.6
            isource, isink, gm, vos = fit.fit_tanh(vd, igate[piece], log)
            log[-1] = dataclasses.replace(log[-1], fit=f"amplifier_{tag}_{len(loads) + 1}")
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

        # The output sweep runs at FB = VREF, where the amplifier still drives
        # its offset's current, so the rest level is taken net of that drive.
        # Taken as the sweep's zero crossing, it counted the offset twice.
        laws = {name: [params[f"{prefix}_{name}{k}"] for k in range(3)] for name in ("gm", "isrc", "isnk")}
        vgate, (igate, iload, _) = blocks.read_staircase(runs[f"ea_out_{tag}"].folder / f"ea_out_{tag}.txt", 4)
        conductances, rests, out_loads = [], [], []
        for piece in blocks.split_restarts(vgate):
            use = piece[(vgate[piece] >= GATE_SPAN[0] - 1e-6) & (vgate[piece] <= GATE_SPAN[1] + 1e-6)]
            if len(use) < 3:
                raise BlockLogError(f"ea: fewer than 3 points of the {tag} output sweep inside the gate span")
            load = float(np.median(iload[piece]))
            drive = fit.amplifier_current(*(fit.load_law_value(laws[name], load) for name in ("isrc", "isnk", "gm")),
                                          params[f"{prefix}_vos"], 0.0)
            go, rest = fit.output_rest(vgate[use], igate[use], float(drive))
            conductances.append(go)
            rests.append(rest)
            out_loads.append(load)
        go1, go0 = np.polyfit(out_loads, conductances, 1)
        params[f"{prefix}_go0"], params[f"{prefix}_go1"] = max(go0, 1e-10), max(go1, 0.0)
        params[f"{prefix}_vg0"] = float(np.median(rests))
    cap = blocks.read_one(runs["ea_cap"].log, "ea_cap")
    params["cin"], params["cout"] = cap["cin"], cap["cout"]
    params["amp_lmin"] = float(min(low for low, _ in bounds))
    params["amp_lmax"] = float(max(high for _, high in bounds))
    params[CONVERGENCE] = log
    return params


def in_process(function, *args):
    """Run a fit in a process of its own. Each booster fit holds the
    interpreter for its whole run, so the two ranges' fits would take turns
    on threads."""
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(function, *args).result()


def fit_comp_booster(edges, turns, sinks, ut, csense, tag, vin, ratios):
    """The booster's fits in turn: the halves to the edges, their hold-off to
    the turns where the range has them, and the sink to the sink runs."""
    down_ratios, up_ratios, sink_ratios = ratios
    log = []
    down, up, rms = fit.fit_booster(edges, ut, csense, tag, vin, log)
    rms = {"boost": rms}
    if turns:
        down, up, rms["hold"] = fit.fit_hold(turns, dict(down, **down_ratios), dict(up, **up_ratios), ut, vin, log)
    sink, rms["sink"] = fit.fit_sink(sinks, down, up, ut, tag, vin, log, **sink_ratios)
    return down, up, sink, rms, log


def _comp_records(run, tag, key, vectors, window):
    """Runs of one kind as (acceleration, turn, time from the edge, vectors...)."""
    lines = blocks.read_echo(run.log, key)
    if any(not {"k", "a", "tedge", "turn"} <= set(line) for line in lines):
        raise BlockLogError(f"comp {tag}: a {key} line without its k, a, tedge and turn")
    time_axis, columns = blocks.read_columns(run.folder / f"{key}_{tag}.txt", vectors)
    records = [(line["k"] * line["a"], line["turn"], time_axis[p] - line["tedge"], *(c[p] for c in columns))
               for line, p in zip(lines, blocks.split_restarts(time_axis, len(lines)))]
    if any(record[2].max() < window - fit.TIME_SLACK for record in records):
        raise BlockLogError(f"comp {tag}: a {key} run that ends before the fit's window")
    return records


def fit_comp_range(runs, ut, tag):
    run = runs[f"comp_{tag}"]
    prefix = {"high": "hi", "low": "lo"}[tag]
    cap = blocks.read_one(run.log, "comp_cap")
    supply = blocks.read_one(run.log, "comp_supply")
    missing = {"isupply", "icomp", "ibst", "csense"} - set(supply) - set(cap)
    if missing:
        raise BlockLogError(f"comp {tag}: no {', '.join(sorted(missing))} in the log")
    if supply["isupply"] < 5e-6 or supply["ibst"] <= 0:
        raise BlockLogError(f"comp {tag}: the bias did not start in the operating point")
    edges = blocks.read_echo(run.log, "comp_run")
    if any(not {"k", "a", "tedge"} <= set(edge) for edge in edges):
        raise BlockLogError(f"comp {tag}: a run line without its k, a and tedge")
    time_axis, (igate, isense) = blocks.read_columns(run.folder / f"comp_tran_{tag}.txt", 2)
    pieces = blocks.split_restarts(time_axis, len(edges))
    records = [(edge["k"] * edge["a"], time_axis[p] - edge["tedge"], igate[p], isense[p])
               for edge, p in zip(edges, pieces)]
    if any(record[1].max() < fit.BOOST_RANGES[tag].window - fit.TIME_SLACK for record in records):
        raise BlockLogError(f"comp {tag}: a run that ends before the fit's window")

    # The hold-off's nodes, devices and currents are the same in both ranges,
    # so only the high range runs turns and its hold serves both. VOUT's
    # current in the sink runs is the sink's.
    turns = []
    if tag == "high":
        turns = [record[:4] for record in _comp_records(run, tag, "comp_turn", 2, fit.HOLD_WINDOW)]
    sinks = [(accel, turn, time, -ivout) for accel, turn, time, _, _, ivout
             in _comp_records(run, tag, "comp_sink", 3, fit.BOOST_RANGES[tag].sink_window)]
    if "vin" not in supply:
        raise BlockLogError(f"comp {tag}: no vin in the log")

    down, up, sink, rms, log = in_process(fit_comp_booster, records, turns, sinks, ut, cap["csense"], tag,
                                     supply["vin"], booster_ratios(supply["ibst"]))
    params = {}
    for letter, half in (("d", down), ("u", up)):
        for name, value in half.items():
            if name not in fit.HOLD_KEYS:
                params[f"{prefix}_{letter}_{name}"] = value
            elif turns:
                params[f"{letter}_{name}"] = value
    params.update({f"{prefix}_sink_{name}": value for name, value in sink.items()})
    params.update({f"{prefix}_{name}_rms": value for name, value in rms.items()})
    params[CONVERGENCE] = log
    params[f"{prefix}_boost_iq"] = supply["icomp"]
    params[f"{prefix}_ibound"] = bound_ratios()[prefix] * supply["ibst"]
    if tag == "high":
        missing = {"cmiller", "cvout", "cgate"} - set(cap)
        if missing:
            raise BlockLogError(f"comp high: no {', '.join(sorted(missing))} in the log")
        params["cmiller"] = cap["cmiller"]
        params["cvout"] = cap["cvout"] - cap["cmiller"]
        params["cgate"] = cap["cgate"] - cap["cmiller"]
    return params


def fit_div_block(runs):
    run = runs["div"]
    points = blocks.read_echo(run.log, "div_dc")
    transfers = blocks.read_echo(run.log, "div_ac")
    if any(not {"code", "vout", "vfb", "iout"} <= set(point) for point in points) or any("code" not in t for t in transfers):
        raise BlockLogError("div: a line without its code, vout, vfb or iout")
    if len({point["vout"] for point in points}) != 1:
        raise BlockLogError("div: VOUT differs from code to code")
    ru, rtrim = fit.fit_divider_string(points[0]["vout"], [p["code"] for p in points],
                                       [p["vfb"] for p in points], [p["iout"] for p in points])
    freq, (vfb, _) = blocks.read_complex(run.folder / "div_ac.txt", 2)
    pieces = blocks.split_restarts(freq, len(transfers))
    log = []
    cdiv, ctap, cfb, rsw = fit.fit_divider_caps(ru, rtrim, [(t["code"], freq[p], vfb[p]) for t, p in zip(transfers, pieces)],
                                                log)
    return {"ru": ru, "rtrim": rtrim, "cdiv": cdiv, "ctap": ctap, "cfb": cfb, "rsw": rsw, CONVERGENCE: log}


# --- Model card ------------------------------------------------------------------------------

def model_card(params, name="chevlo_fit"):
    lines = [f".model {name} chevlo"]
    for key in sorted(params):
        lines.append(f"+ {key} = {params[key]:.10g}")
    return "\n".join(lines) + "\n"


def model_parameters(fits, ut):
    """The card's parameters: every fitted value, with the booster's supply
    current in each range added where it belongs."""
    keep = {"ut": ut}
    for group in fits:
        keep.update({key: float(value) for key, value in group.items()
                     if not key.endswith("_rms") and key != CONVERGENCE})
    keep["hi_iq0"] += keep.pop("hi_boost_iq")
    keep["lo_iq0"] += keep.pop("lo_boost_iq")
    return keep


# --- Step decks ---------------------------------------------------------------------------------

def step_deck():
    """The step bench with the includes of its own folder made absolute, the
    code-16 one among them, because each run has a folder of its own."""
    text = STEP_DECK.read_text()
    if text.count(DUT_INCLUDE) != 1 or text.count(CODE_INCLUDE) != 1 or len(DUT_LINE.findall(text)) != 1:
        raise BenchError("step.sp: the regulator's include, code or instance line is not there exactly once")
    return BENCH_INCLUDE.sub(lambda match: f".include {STEP_DECK.parent / match.group(1)}", text)


def transistor_step(header, netlist):
    include = f".include {header}\n.include {netlist}\n.include {TOP_CELL}"
    return step_deck().replace(DUT_INCLUDE, include)


def model_step(vdd, card_file):
    text = step_deck()
    title, rest = text.split("\n", 1)
    osdi = f".control\npre_osdi {OSDI}\n.endc\n"
    text = title + "\n" + osdi + f".param vdd = {vdd}\n" + rest
    text = text.replace(DUT_INCLUDE, f".include {card_file}\n.nodeset v(vout)=1.2\n.option itl1=500")
    return DUT_LINE.sub(r"ndut   \1 chevlo_fit", text)


def undershoot(log, who):
    value = blocks.read_figure(log, "undershoot_mv")
    if value is None:
        raise BenchError(f"{who} step: no undershoot figure in its log")
    return value


# --- Jobs ---------------------------------------------------------------------------------
# Runs in the order the pool starts them, the longest chains first. At tt the
# amplifier's input sweeps take 40 s to 60 s each, each range's booster run
# about 8 s and its fit 220 s (high range) to 350 s (low range), and the pass
# sweeps and the transistor step about 20 s each.

RUNS = (
    # job               deck    part
    ("comp_low",        "comp", "low"),
    ("comp_high",       "comp", "high"),
    ("ea_dc_high",      "ea",   "dc_high"),
    ("ea_dc_low",       "ea",   "dc_low"),
    ("pass_low",        "pass", "low"),
    ("pass_high",       "pass", "high"),
    ("step_transistor", "step", None),
    ("ea_out_high",     "ea",   "out_high"),
    ("ea_out_low",      "ea",   "out_low"),
    ("pass_cap",        "pass", "cap"),
    ("ea_cap",          "ea",   "cap"),
    ("div",             "div",  None),
)


@dataclass(frozen=True)
class Job:
    name: str
    work: Callable
    needs: tuple = ()
    spice: bool = True


def deck_job(name, folder, deck, text, needs=()):
    return Job(name, lambda inputs: run_deck(folder, deck, text, name), needs)


BLOCK_RUNS = tuple(run for run in RUNS if run[1] != "step")


def card_jobs(work, header, netlist, corner, runs=BLOCK_RUNS):
    """The runs and fits that give the model card, each with the jobs whose
    results it reads, and the transistor step where `runs` lists it."""
    vdd, ut = corner["vdd"], fit.thermal_voltage(corner["temp"])
    for block in blocks.BLOCKS:
        listed = sorted(str(part) for _, deck, part in runs if deck == block)
        if listed != sorted(str(part) for part in blocks.parts(block) or [None]):
            raise BenchError(f"{block}.sp: its parts and the bench's list of runs differ")

    jobs = []
    for name, deck, part in runs:
        if deck == "step":
            text = transistor_step(header, netlist)
        else:
            text = blocks.compose(deck, header, netlist, part)
        jobs.append(deck_job(name, work / name, deck, text))

    def block_runs(block):
        return tuple(name for name, deck, _ in runs if deck == block)

    # the two booster fits run side by side, one a range
    fits = {
        "pass_fit":      (lambda runs: fit_pass_block(runs, vdd, ut),    block_runs("pass")),
        "ea_fit":        (fit_ea_block,                                  block_runs("ea")),
        "comp_fit_high": (lambda runs: fit_comp_range(runs, ut, "high"), ("comp_high",)),
        "comp_fit_low":  (lambda runs: fit_comp_range(runs, ut, "low"),  ("comp_low",)),
        "div_fit":       (fit_div_block,                                 block_runs("div")),
    }
    for name, (work_on, needs) in fits.items():
        jobs.append(Job(name, work_on, needs, spice=False))

    card = work / "chevlo_fit.inc"

    def write_card(inputs):
        params = model_parameters([inputs[name] for name in fits], ut)
        card.write_text(model_card(params))
        (work / "chevlo_fit.json").write_text(json.dumps({"corner": corner, "parameters": params}, indent=1, sort_keys=True))
        return params

    jobs.append(Job("card", write_card, tuple(fits), spice=False))
    return jobs


def bench_jobs(work, header, netlist, corner):
    """Every run and fit of the bench, each with the jobs whose results it reads."""
    jobs = card_jobs(work, header, netlist, corner, RUNS)
    card = work / "chevlo_fit.inc"
    jobs.append(deck_job("step_model", work / "step_model", "step", model_step(corner["vdd"], card), ("card",)))
    return jobs


def _timed(work, inputs, origin):
    start = time.monotonic()
    result = work(inputs)
    return result, (start - origin, time.monotonic() - origin)


def run_jobs(jobs):
    """Run each job once the jobs it needs are done: ngspice runs on one pool,
    fits on another. Returns the results and the (start, end) seconds by name."""
    names = [job.name for job in jobs]
    unknown = sorted({need for job in jobs for need in job.needs} - set(names))
    if len(set(names)) != len(names) or unknown:
        raise BenchError(f"job list: a name given twice, or a job needed that is not listed {unknown}")

    waiting, running, results, times = list(jobs), {}, {}, {}
    origin = time.monotonic()
    with ThreadPoolExecutor(SPICE_WORKERS) as spice, ThreadPoolExecutor(FIT_WORKERS) as fits:
        try:
            while waiting or running:
                for job in [job for job in waiting if all(need in results for need in job.needs)]:
                    waiting.remove(job)
                    inputs = {need: results[need] for need in job.needs}
                    running[(spice if job.spice else fits).submit(_timed, job.work, inputs, origin)] = job.name
                if not running:
                    raise BenchError(f"jobs that wait on each other: {', '.join(job.name for job in waiting)}")
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    name = running.pop(future)
                    results[name], times[name] = future.result()
        except BaseException:
            # started runs finish before the pools close; queued ones are dropped
            for future in running:
                future.cancel()
            raise
    return results, times


def convergence_lines(results):
    """One line a least-squares fit of the card, from the fit jobs' results."""
    entries = [entry for result in results.values() if isinstance(result, dict)
               for entry in result.get(CONVERGENCE, ())]
    if not entries:
        raise BenchError("no fit reported its convergence")
    return [f"fit {entry.fit}: converged (status {entry.status}) in {entry.evaluations} of {entry.limit} "
            f"evaluations, cost {entry.cost:.6g}" for entry in sorted(entries, key=lambda entry: entry.fit)]


def job_table(times):
    lines = [f"{'job':<18} {'start_s':>8} {'seconds':>8}"]
    for name, (start, end) in sorted(times.items(), key=lambda item: item[1][0]):
        lines.append(f"{name:<18} {start:>8.1f} {end - start:>8.1f}")
    return "\n".join(lines) + "\n"


# --- Main ------------------------------------------------------------------------------------

def check_osdi():
    if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI.relative_to(ROOT)} missing or older than its source: run make model")


def signoff_environment():
    """Header, netlist, run folder and corner that signoff gives a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"sign-off environment incomplete: {error}") from None
    return header, netlist, work, {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp}


def main():
    header, netlist, work, corner = signoff_environment()
    check_osdi()

    results, times = run_jobs(bench_jobs(work, header, netlist, corner))
    (work / "jobs.txt").write_text(job_table(times))

    model_run, transistor_run = results["step_model"], results["step_transistor"]
    model_mv = undershoot(model_run.log, "model")
    transistor_mv = undershoot(transistor_run.log, "transistor")
    print(f"model_undershoot_mv = {model_mv:.4g}")
    print(f"transistor_undershoot_mv = {transistor_mv:.4g}")
    print(f"undershoot_err_pct = {100 * abs(model_mv - transistor_mv) / transistor_mv:.4g}")
    # A step that never settles before its release prints no release figures,
    # and its undershoot still stands, so the bench says so and goes on.
    for name in ("step_peak_v", "release_overshoot_mv"):
        model_value = blocks.read_figure(model_run.log, name)
        transistor_value = blocks.read_figure(transistor_run.log, name)
        if model_value is None or transistor_value is None:
            print(f"model bench: no {name} in the {'model' if model_value is None else 'transistor'} step's log")
            continue
        print(f"model_{name} = {model_value:.5g}")
        print(f"transistor_{name} = {transistor_value:.5g}")
        if name == "release_overshoot_mv":
            print(f"release_overshoot_err_pct = {100 * abs(model_value - transistor_value) / transistor_value:.4g}")
    print(f"model_step_s = {model_run.seconds:.3g}")
    print(f"transistor_step_s = {transistor_run.seconds:.3g}")
    print(f"pass_fit_rms_pct = {100 * results['pass_fit']['hi_pass_rms']:.3g}")
    print(f"booster_fit_rms = {results['comp_fit_high']['hi_boost_rms']:.3g}")
    print(f"booster_low_fit_rms = {results['comp_fit_low']['lo_boost_rms']:.3g}")
    print(f"hold_fit_rms = {results['comp_fit_high']['hi_hold_rms']:.3g}")
    print(f"sink_fit_rms = {results['comp_fit_high']['hi_sink_rms']:.3g}")
    print(f"sink_low_fit_rms = {results['comp_fit_low']['lo_sink_rms']:.3g}")
    for line in convergence_lines(results):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockLogError, FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
