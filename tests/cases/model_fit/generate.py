#!/usr/bin/env python3
# ============================================================================
# generate.py : block-run case for the model fit tests
# ============================================================================
"""Writes this folder's case from a model bench run folder:

    python3 tests/cases/model_fit/generate.py build/signoff/chevlo/spec/model/tt

Each job keeps the log lines that the fits read and its data files, the
booster's runs cut to the points that the fits read, the staircases of the
amplifier and the pass array cut to the last two points of each step, every
value rounded to seven digits and every time, frequency or swept source to
eleven. The files written say so in their first line.
"""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from model import bench, blocks, fit  # noqa: E402

HERE = Path(__file__).resolve().parent
HEADER = "model bench block run, written by tests/cases/model_fit/generate.py"
ECHO_KEYS = ("pass_cap", "pass_drain", "ea_cap", "comp_supply", "comp_cap", "comp_run", "comp_turn",
             "comp_sink", "div_dc", "div_ac")
BLOCK_JOBS = [name for name, deck, _ in bench.RUNS if deck != "step"]
STAIRCASES = ("ea_dc", "ea_out", "pass_dc")


def kept_rows(data, log, key, window):
    """Rows of an appended transient file from each run's edge to the first
    point past `window` after it, and one more."""
    lines = blocks.read_echo(log, key)
    keep = []
    for line, piece in zip(lines, blocks.split_restarts(data[:, 0], len(lines))):
        after = data[piece, 0] - line["tedge"]
        keep.extend(piece[(after >= 0) & (np.arange(len(piece)) <= np.argmax(after > window) + 1)])
    return data[keep]


def write_job(source, target, name, header):
    target.mkdir(parents=True, exist_ok=True)
    deck = next(source.glob("*.sp")).stem
    log = (source / f"{deck}.log").read_text()
    echo = [line for line in log.splitlines() if line.split(" ", 1)[0] in ECHO_KEYS]
    (target / f"{deck}.log").write_text("\n".join([f"* {header}"] + echo) + "\n")
    tag = "high" if name.endswith("high") else "low"
    windows = {"comp_tran": ("comp_run", fit.BOOST_RANGES[tag].window), "comp_turn": ("comp_turn", fit.HOLD_WINDOW),
               "comp_sink": ("comp_sink", fit.BOOST_RANGES[tag].sink_window)}
    for path in sorted(source.glob("*.txt")):
        data = np.loadtxt(path, ndmin=2)
        kind = path.stem.rsplit("_", 1)[0]
        if kind in windows:
            data = kept_rows(data, log, *windows[kind])
        if kind in STAIRCASES:
            ends = blocks.step_ends(data[:, 0], data[:, 1])
            data = data[np.union1d(ends - 1, ends)]
        scale = np.all(data == data[:, :1], axis=0)
        np.savetxt(target / path.name, data, fmt=["%.10e" if column else "%.6e" for column in scale], header=header)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: generate.py MODEL_RUN_FOLDER")
    run = Path(sys.argv[1])
    corner = json.loads((run / "chevlo_fit.json").read_text())["corner"]
    header = f"{HEADER} from a run at {corner['corner']}"
    for name in BLOCK_JOBS:
        if not (run / name).is_dir():
            sys.exit(f"{run}: no folder of the job {name}")
        write_job(run / name, HERE / name, name, header)
    (HERE / "corner.json").write_text(json.dumps(dict(corner, note=header), indent=1) + "\n")


if __name__ == "__main__":
    main()
