# ============================================================================
# search.py : trim code search and trimmed error at one corner
# ============================================================================
"""The sign-off's trim bench.

Run from the project root by signoff as `python3 -m trim.search`, once for each
corner and mismatch sample, with the corner's header and the cells' netlist in
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. One ngspice run reads VOUT at code 16 at the
end loads of both ranges at 27 C and 1.8 V, as a production trim would, picks
the code that centres them on 1.2 V, then holds that code at the corner's own
temperature and supply at the same loads and steps through every code.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from model import bench, blocks
from model.bench import BenchError
from model.blocks import BlockLogError

ROOT = Path.cwd()
DECK = Path(__file__).resolve().parent / "search.sp"
TARGET_V = 1.2
CODES = 32


class SearchError(RuntimeError):
    pass


# --- Deck and run ------------------------------------------------------------------

def compose(header, netlist, vdd):
    lines = DECK.read_text().splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise SearchError(f"{DECK.name}: no title line")
    body = []
    for line in lines[1:]:
        if line.startswith(".include ../"):
            line = f".include {(DECK.parent / line.split()[1]).resolve()}"
        body.append(line.replace("alterparam vdd = vcorner", f"alterparam vdd = {vdd:g}"))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(work, header, netlist, vdd):
    work.mkdir(parents=True, exist_ok=True)
    (work / "search.sp").write_text(compose(header, netlist, vdd))
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "search.log").write_text(log)
    if done.returncode != 0:
        raise SearchError(f"ngspice exit status {done.returncode}")
    blocks.check_log(log, "trim search")
    return log


# --- Figures --------------------------------------------------------------------------

LOAD_NAMES = ("low_5u", "low_1m", "high_10m", "high_50u")


def read_loads(log, key):
    """VOUT at the four end loads from the log's 'key ...' line."""
    record = blocks.read_one(log, key)
    missing = [name for name in LOAD_NAMES if name not in record]
    if missing:
        raise SearchError(f"{key}: no {', '.join(missing)} in the log")
    if any(record[name] <= 0 for name in LOAD_NAMES):
        raise SearchError(f"{key}: a window was not measured")
    return np.array([record[name] for name in LOAD_NAMES])


def read_sweep(log):
    """VOUT at every code, in code order, from the log's sweep lines."""
    levels = {}
    for record in blocks.read_echo(log, "sweep"):
        code = int(round(record.get("code", -1)))
        if code in levels or not 0 <= code < CODES or record.get("vout", -1) <= 0:
            raise SearchError(f"sweep: a bad or repeated line for code {code}")
        levels[code] = record["vout"]
    if sorted(levels) != list(range(CODES)):
        raise SearchError(f"sweep: {len(levels)} of {CODES} codes")
    return np.array([levels[code] for code in range(CODES)])


def figures(log):
    code16 = read_loads(log, "trim16")
    held = read_loads(log, "held")
    found = blocks.read_one(log, "trim")
    if "code" not in found or not 0 <= found["code"] < CODES:
        raise SearchError("no trim code in the log")
    steps = np.diff(read_sweep(log))
    return {
        "trim_code": int(found["code"]),
        "untrimmed_err_mv": 1e3 * np.abs(code16 - TARGET_V).max(),
        "trimmed_err_mv": 1e3 * np.abs(held - TARGET_V).max(),
        "trimmed_spread_mv": 1e3 * (held.max() - held.min()),
        "step_min_mv": 1e3 * steps.min(),
        "step_max_mv": 1e3 * steps.max(),
    }


# --- Main ------------------------------------------------------------------------------

def main():
    header, netlist, work, corner = bench.signoff_environment()
    log = run(work, header, netlist, corner["vdd"])
    values = figures(log)
    for name, value in values.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, BenchError, BlockLogError, OSError) as error:
        print(f"trim search: {error}", file=sys.stderr)
        sys.exit(1)
