# ============================================================================
# records.py : model sweeps too long for the sign-off, with plots
# ============================================================================
"""Load-step, supply-rejection and trim sweeps of the fitted model, with transistor spot checks.

Usage: python3 -m model.records --runs build/model_records/spec/model

Each folder under --runs holds a model bench run (chevlo_fit.inc and
chevlo_fit.json). The sweeps run the model alone, and a few points of the
load-step sweep run again on the transistors of the same run (its header and
netlist). Results go to model/records/*.csv, failures as rows of their own, and
the plots to doc/model_*.png.
A sweep point that fails is recorded and the command exits 1 at the end.
"""

import argparse
import csv
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks, fit
from model.blocks import BlockLogError, read_figure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
RECORDS = ROOT / "model" / "records"
OSDI = ROOT / "build" / "model" / "chevlo.osdi"
WORK = ROOT / "build" / "model_sweeps"

STEPS_MA = (1.0, 2.5, 5.0, 10.0)
EDGES_NS = (10.0, 100.0, 1000.0)
PSR_CASES = (("high", 10e-3), ("low", 1e-3))
PSR_POINTS_HZ = (100, 1e3, 10e3, 100e3, 1e6, 10e6, 100e6)
TRIM_CASES = (("high", 50e-6), ("high", 10e-3), ("low", 5e-6), ("low", 1e-3))
TRIM_START = {"high": 50e-6, "low": 5e-6}
TRIM_CODES = tuple(range(32))
SPOT_CASES = ((-40.0, 1.0, 1000.0), (-40.0, 10.0, 10.0), (27.0, 1.0, 1000.0), (27.0, 2.5, 100.0),
              (27.0, 10.0, 10.0), (105.0, 1.0, 100.0), (105.0, 1.0, 1000.0))
TOP_CELL = ROOT / "ip" / "chevlo.sp"
OSDI_LINES = ".control\npre_osdi chevlo.osdi\n.endc\n"
PORTS = "vin 0 vref range trim4 trim3 trim2 trim1 trim0 vout ready"
MODEL_LINES = f".include chevlo_fit.inc\nndut   {PORTS} chevlo_fit\n"
CODE_DECK = ROOT / "benches" / "trim_code16.sp"
GUESS_LINE = ".nodeset v(vout)=1.2\n.option itl1=500\n"


class RecordError(RuntimeError):
    pass


# --- Fitted runs ---------------------------------------------------------------------

def fitted_runs(folder):
    runs = []
    for card in sorted(Path(folder).glob("*/chevlo_fit.inc")):
        meta = json.loads((card.parent / "chevlo_fit.json").read_text())["corner"]
        runs.append((card, meta))
    if not runs:
        raise RecordError(f"{folder}: no fitted model run")
    return sorted(runs, key=lambda run: run[1]["temp"])


def run_model(folder, deck, params, card, transistors=False, env=None):
    """Run a model deck, or the same deck with the regulator's netlist in the model's place."""
    folder.mkdir(parents=True, exist_ok=True)
    text = (DECKS / deck).read_text()
    if transistors:
        run = card.parent
        regulator = (f".include {run / 'header.spice'}\n.include {run / 'cells.spice'}\n"
                     f".include {TOP_CELL}\nxdut   {PORTS} chevlo\n")
        for old, new in ((OSDI_LINES, ""), (MODEL_LINES, regulator), (GUESS_LINE, "")):
            if text.count(old) != 1:
                raise RecordError(f"{deck}: a model line to replace is not there exactly once")
            text = text.replace(old, new)
    else:
        shutil.copy(card, folder / "chevlo_fit.inc")
        shutil.copy(OSDI, folder / "chevlo.osdi")
    shutil.copy(CODE_DECK, folder / CODE_DECK.name)
    lines = text.splitlines()
    values = [f".param {name} = {value}" for name, value in params.items()]
    (folder / deck).write_text("\n".join(lines[:1] + values + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return done.returncode, log


# --- Load-step sweep -------------------------------------------------------------------

def step_sweep(runs):
    rows = []
    for card, meta in runs:
        for step in STEPS_MA:
            for edge in EDGES_NS:
                folder = WORK / f"step_{meta['temp']:g}C_{step:g}mA_{edge:g}ns"
                params = {"vdd": meta["vdd"], "dstep": f"{step}m", "tedge": f"{edge}n"}
                code, log = run_model(folder, "model_step.sp", params, card)
                value = read_figure(log, "undershoot_mv")
                row = {"corner": meta["corner"], "vdd_v": meta["vdd"], "temp_c": meta["temp"],
                       "step_ma": step, "edge_ns": edge}
                if code == 0 and value is not None:
                    rows.append(dict(row, undershoot_mv=f"{value:.2f}", status="ok"))
                else:
                    rows.append(dict(row, undershoot_mv="", status=f"failed: exit {code}, see {folder.name}"))
    return rows


# --- Transistor spot checks ----------------------------------------------------------------

def spot_checks(runs, step_rows, spice_init):
    """A few points of the load-step sweep again, on the transistors of the same run."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice_init))
    by_temp = {meta["temp"]: (card, meta) for card, meta in runs}
    cases = [(temp, step, edge, WORK / f"spot_{temp:g}C_{step:g}mA_{edge:g}ns")
             for temp, step, edge in SPOT_CASES if temp in by_temp]

    def simulate(case):
        temp, step, edge, folder = case
        card, meta = by_temp[temp]
        params = {"vdd": meta["vdd"], "dstep": f"{step}m", "tedge": f"{edge}n"}
        return run_model(folder, "model_step.sp", params, card, transistors=True, env=env)

    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(simulate, cases))
    rows = []
    for (temp, step, edge, folder), (code, log) in zip(cases, results):
        meta = by_temp[temp][1]
        transistor = read_figure(log, "undershoot_mv")
        model = [r for r in step_rows if r["temp_c"] == temp and r["step_ma"] == step and r["edge_ns"] == edge]
        row = {"corner": meta["corner"], "vdd_v": meta["vdd"], "temp_c": temp, "step_ma": step, "edge_ns": edge,
               "model_mv": model[0]["undershoot_mv"] if model else ""}
        if code == 0 and transistor is not None and row["model_mv"]:
            error = 100 * (float(row["model_mv"]) - transistor) / transistor
            rows.append(dict(row, transistor_mv=f"{transistor:.2f}", model_error_pct=f"{error:.1f}", status="ok"))
        else:
            rows.append(dict(row, transistor_mv="", model_error_pct="", status=f"failed: exit {code}, see {folder.name}"))
    return rows


# --- Supply rejection ------------------------------------------------------------------------

def psr_sweep(runs):
    rows, curves = [], {}
    for card, meta in runs:
        for name, load in PSR_CASES:
            folder = WORK / f"psr_{meta['temp']:g}C_{name}"
            vrange = meta["vdd"] if name == "high" else 0
            code, log = run_model(folder, "model_psr.sp", {"vdd": meta["vdd"], "vrange": vrange, "iout": load}, card)
            row = {"corner": meta["corner"], "vdd_v": meta["vdd"], "temp_c": meta["temp"],
                   "range": name, "load_ma": load * 1e3}
            data = folder / "psr.txt"
            vout = read_figure(log, "psr_op_vout_v")
            regulating = vout is not None and abs(vout - 1.2) < 0.036
            if code != 0 or not data.is_file() or not regulating:
                rows.append(dict(row, status=f"failed: exit {code}, operating point {vout}, see {folder.name}"))
                continue
            points = [tuple(map(float, line.split()[:2])) for line in data.read_text().splitlines() if line.strip()]
            curves[(meta["temp"], name)] = points
            frequency = [p[0] for p in points]
            for target in PSR_POINTS_HZ:
                index = min(range(len(frequency)), key=lambda k: abs(math.log(frequency[k] / target)))
                row[f"psr_{target:g}hz_db"] = f"{points[index][1]:.1f}"
            rows.append(dict(row, status="ok"))
    return rows, curves


# --- Output against the trim code ------------------------------------------------------------

def trim_levels(log, path):
    """VOUT by code from a trim sweep, at the last point of each code, which
    for code 0 is the end of the load's ramp."""
    blocks.check_log(log, "trim sweep")
    _, (code, vout) = blocks.read_columns(path, 2)
    if np.abs(code - np.round(code)).max() > 1e-6 or np.any(np.diff(code) < 0):
        raise BlockLogError("trim sweep: a code that is not whole, or codes that do not rise")
    levels = {int(round(c)): v for c, v in zip(code, vout)}
    if sorted(levels) != list(TRIM_CODES):
        raise BlockLogError("trim sweep: not every code in the sweep")
    return levels


def trim_sweep(runs):
    """VOUT at every code, each range at two loads, with the level that the
    fitted divider gives from the same run's code 16."""
    rows = []
    for card, meta in runs:
        fitted = json.loads((card.parent / "chevlo_fit.json").read_text())["parameters"]
        ratio = fit.divider_ratio(fitted["ru"], fitted["rtrim"], TRIM_CODES)
        for name, load in TRIM_CASES:
            folder = WORK / f"trim_{meta['temp']:g}C_{name}_{1e3 * load:g}mA"
            vrange = meta["vdd"] if name == "high" else 0
            params = {"vdd": meta["vdd"], "vrange": vrange, "istart": TRIM_START[name], "iout": load}
            (folder / "trim_vout.txt").unlink(missing_ok=True)
            code, log = run_model(folder, "model_trim.sp", params, card)
            row = {"corner": meta["corner"], "vdd_v": meta["vdd"], "temp_c": meta["temp"],
                   "range": name, "load_ma": 1e3 * load}
            try:
                if code != 0:
                    raise BlockLogError(f"exit {code}")
                levels = trim_levels(log, folder / "trim_vout.txt")
            except BlockLogError as error:
                rows += [dict(row, code=c, vout_v="", divider_v="", status=f"failed: {error}, see {folder.name}")
                         for c in TRIM_CODES]
                continue
            for c in TRIM_CODES:
                divider = levels[16] * ratio[16] / ratio[c]
                rows.append(dict(row, code=c, vout_v=f"{levels[c]:.6f}", divider_v=f"{divider:.6f}", status="ok"))
    return rows


# --- Output ------------------------------------------------------------------------------------

def write_csv(path, rows):
    names = []
    for row in rows:
        names += [key for key in row if key not in names]
    with open(path, "w", newline="") as handle:
        handle.write("# generated by python3 -m model.records from the model bench runs\n")
        writer = csv.DictWriter(handle, names)
        writer.writeheader()
        writer.writerows(rows)


def plot(step_rows, curves, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(EDGES_NS), figsize=(6.4, 3.0), dpi=100, sharey=True)
    for axis, edge in zip(axes, EDGES_NS):
        for temp in sorted({r["temp_c"] for r in step_rows}):
            points = [(r["step_ma"], float(r["undershoot_mv"])) for r in step_rows
                      if r["edge_ns"] == edge and r["temp_c"] == temp and r["status"] == "ok"]
            if points:
                axis.plot(*zip(*points), marker="o", label=f"{temp:g} C")
        axis.set_title(f"{edge:g} ns edge", fontsize=9)
        axis.set_xlabel("step from 50 uA (mA)", fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("undershoot (mV)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Load-step undershoot from 50 uA, high range, Verilog-A model\n({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_load_step.png")
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for (temp, name), points in sorted(curves.items()):
        frequency, rejection = zip(*points)
        axis.semilogx(frequency, rejection, label=f"{name} range, {temp:g} C")
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("supply rejection (dB)", fontsize=8)
    axis.set_title(f"Supply rejection, 10 mA high range and 1 mA low range, Verilog-A model\n({label})", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_psr.png")
    plt.close(figure)


def plot_agreement(runs):
    """VOUT of the model and of the transistors on the step bench, from the tt 27 C run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    chosen = [card.parent for card, meta in runs if meta["temp"] == 27]
    if not chosen:
        raise RecordError("no run at 27 C for the agreement plot")
    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for name, style in (("step_transistor", "-"), ("step_model", "--")):
        path = chosen[0] / name / "step_wave.txt"
        if not path.is_file():
            raise RecordError(f"{path}: missing")
        points = [tuple(map(float, line.split()[:2])) for line in path.read_text().splitlines() if line.strip()]
        window = [(1e6 * t - 3.0, v) for t, v in points if 2.9e-6 <= t <= 3.6e-6]
        label = "transistors, amplifier and compensation extracted" if name == "step_transistor" else "Verilog-A model"
        axis.plot(*zip(*window), style, label=label)
    axis.set_xlabel("time from the start of the load edge (us)", fontsize=8)
    axis.set_ylabel("VOUT (V)", fontsize=8)
    axis.set_title("50 uA to 10 mA in 100 ns into 200 pF, tt 1.8 V 27 C, model bench", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_step_agreement.png")
    plt.close(figure)


def load_text(load):
    return f"{1e3 * load:g} mA" if load >= 1e-3 else f"{1e6 * load:g} uA"


def plot_trim(rows, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (levels, steps) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    styles = {case: style for case, style in zip(TRIM_CASES, ("-", "--", ":", "-."))}
    colours = dict(zip(sorted({r["temp_c"] for r in rows}), ("tab:blue", "tab:green", "tab:red")))
    labelled = set()
    for (name, load), style in styles.items():
        for temp, colour in colours.items():
            points = [(r["code"], float(r["vout_v"])) for r in rows if r["range"] == name and r["load_ma"] == 1e3 * load
                      and r["temp_c"] == temp and r["status"] == "ok"]
            if len(points) < 2:
                continue
            codes, vout = zip(*points)
            levels.plot(codes, vout, style, color=colour, linewidth=1,
                        label=None if temp in labelled else f"{temp:g} C")
            steps.plot(codes[1:], [1e3 * (b - a) for a, b in zip(vout, vout[1:])], style, color=colour, linewidth=1,
                       label=None if (name, load) in labelled else f"{name}, {load_text(load)}")
            labelled |= {temp, (name, load)}
    levels.set_ylabel("VOUT (V)", fontsize=8)
    steps.set_ylabel("step from the code below (mV)", fontsize=8)
    for axis in (levels, steps):
        axis.set_xlabel("TRIM code", fontsize=8)
        axis.grid(True, alpha=0.3)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6)
    figure.suptitle(f"Output against the trim code, both ranges at two loads, Verilog-A model\n({label})", fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_trim.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", required=True)
    args = parser.parse_args()
    if not OSDI.is_file():
        raise RecordError("build/model/chevlo.osdi missing: run make model")
    runs = fitted_runs(args.runs)
    step_rows = step_sweep(runs)
    psr_rows, curves = psr_sweep(runs)
    trim_rows = trim_sweep(runs)
    spice_init = Path(args.runs).resolve().parent.parent / "spice"
    if not (spice_init / ".spiceinit").is_file():
        raise RecordError(f"{spice_init}: no .spiceinit of the sign-off run")
    spot_rows = spot_checks(runs, step_rows, spice_init)
    RECORDS.mkdir(exist_ok=True)
    write_csv(RECORDS / "load_step.csv", step_rows)
    write_csv(RECORDS / "psr.csv", psr_rows)
    write_csv(RECORDS / "spot_check.csv", spot_rows)
    write_csv(RECORDS / "trim.csv", trim_rows)
    corners = ", ".join(f"{m['corner']} {m['vdd']:g} V {m['temp']:g} C" for _, m in runs)
    plot(step_rows, curves, f"fitted at {corners}")
    plot_trim(trim_rows, f"fitted at {corners}")
    plot_agreement(runs)
    failed = [r for r in step_rows + psr_rows + spot_rows + trim_rows if r["status"] != "ok"]
    print(f"model records: {len(step_rows)} load steps, {len(psr_rows)} rejection curves, "
          f"{len(trim_rows)} trim points, {len(spot_rows)} transistor spot checks, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, KeyError) as error:
        print(f"model records: {error}", file=sys.stderr)
        sys.exit(1)
