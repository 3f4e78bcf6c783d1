# ============================================================================
# blocks.py : block-run decks, their logs and their data files
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np

from sizing.convergence import first_unconverged

DECKS = Path(__file__).resolve().parent / "decks"
BLOCKS = ("pass", "ea", "comp", "div")


class BlockLogError(RuntimeError):
    """A block run whose log or data file is missing, cut short or garbled."""


# --- Decks ----------------------------------------------------------------------------
# A control line '* part NAME' opens a part, which runs to the next part or to .endc.
# Run whole, a deck runs its parts in turn; compose() can keep one of them, so that
# the parts run side by side. Each part must therefore set every source it alters.

PART = re.compile(r"^\*\s*part\s+(\w+)\s*$")


def parts(block):
    """Names of the parts of a block deck, in the deck's order."""
    names = [match.group(1) for line in (DECKS / f"{block}.sp").read_text().splitlines()
             if (match := PART.match(line))]
    if len(set(names)) != len(names):
        raise BlockLogError(f"{block}.sp: a part name given twice")
    return names


def _keep_part(lines, part, block):
    kept, current, found = [], None, False
    for line in lines:
        match = PART.match(line)
        if match:
            current = match.group(1)
            found = found or current == part
        elif line.strip().lower() == ".endc":
            current = None
        if current in (None, part):
            kept.append(line)
    if not found:
        raise BlockLogError(f"{block}.sp: no part '{part}'")
    return kept


def compose(block, header, netlist, part=None):
    """The block's deck, or one part of it, with the corner's header and the cells' netlist."""
    lines = (DECKS / f"{block}.sp").read_text().splitlines()
    if not lines or lines[0].startswith(("*", ".")):
        raise BlockLogError(f"{block}.sp: no title line")
    if part is not None:
        lines = _keep_part(lines, part, block)
    include = [f".include {header}", f".include {netlist}"]
    return "\n".join([lines[0]] + include + lines[1:]) + "\n"


# --- Logs ------------------------------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_echo(log_text, key):
    """Every line 'key name = value ...' of a log, as a list of dicts of floats."""
    records = []
    for line in log_text.splitlines():
        if not line.startswith(key + " "):
            continue
        pairs = re.findall(r"(\w+)\s*=\s*(\S*)", line[len(key):])
        if not pairs:
            raise BlockLogError(f"{key}: a line with no values: {line!r}")
        record = {}
        for name, text in pairs:
            if not re.fullmatch(_NUMBER, text):
                raise BlockLogError(f"{key}: {name} is not a number in {line!r}")
            record[name] = float(text)
            if not math.isfinite(record[name]):
                raise BlockLogError(f"{key}: {name} is not finite in {line!r}")
        records.append(record)
    if not records:
        raise BlockLogError(f"no '{key}' line in the log")
    return records


def read_one(log_text, key):
    merged = {}
    for record in read_echo(log_text, key):
        merged.update(record)
    return merged


def read_figure(log_text, name):
    """The one value printed as 'name = number' in a log, or None."""
    found = re.findall(rf"^{re.escape(name)} = ({_NUMBER})$", log_text, re.M)
    return float(found[0]) if len(found) == 1 else None


def check_log(log_text, block):
    for pattern in ("Error", "error:", "singular matrix", "Timestep too small", "aborted"):
        if pattern in log_text:
            raise BlockLogError(f"{block}: the log holds '{pattern}'")
    unconverged = first_unconverged(log_text.splitlines())
    if unconverged:
        raise BlockLogError(f"{block}: line {unconverged[0]}: {unconverged[1]}")
    if "Simulation executed from .control section" not in log_text:
        raise BlockLogError(f"{block}: the run did not reach the end of its control section")


# --- Data files -------------------------------------------------------------------------

def _load(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BlockLogError(f"{path.name}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockLogError(f"{path.name}: garbled ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise BlockLogError(f"{path.name}: {data.shape[1]} columns, {columns} expected")
    if not np.isfinite(data).all():
        raise BlockLogError(f"{path.name}: a value that is not finite")
    return data


def read_columns(path, vectors):
    """A wrdata file of `vectors` vectors: the scale and each vector's values."""
    data = _load(path, 2 * vectors)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(vectors)]


def read_complex(path, vectors):
    """A wrdata file of complex vectors from an AC run."""
    data = _load(path, 3 * vectors)
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


# A step's source holds its value exactly, so points that differ by less than
# this lie on one step.
STEP_TOLERANCE = 1e-9


def _runs(time):
    return np.split(np.arange(len(time)), np.flatnonzero(np.diff(time) < 0) + 1)


def step_ends(time, stepped):
    """Index of the last point of every step in appended staircase runs: each
    run's last point, and every point that ends a flat stretch of `stepped`
    before the ramp to the next step, where ngspice puts a point at the ramp's
    corner."""
    ends, counts = [], set()
    for run in _runs(time):
        moves = np.abs(np.diff(stepped[run])) > STEP_TOLERANCE
        flat_before = np.r_[False, ~moves[:-1]]
        found = list(run[:-1][moves & flat_before]) + [run[-1]]
        counts.add(len(found))
        ends.extend(found)
    if len(counts) != 1:
        raise BlockLogError("staircase runs with different numbers of steps")
    return np.array(ends, dtype=int)


def read_staircase(path, vectors):
    """A wrdata file of appended staircase runs whose first vector is the
    stepped source: that source and each other vector at the end of every
    step, laid out as a two-source dc sweep."""
    time, columns = read_columns(path, vectors)
    ends = step_ends(time, columns[0])
    return columns[0][ends], [column[ends] for column in columns[1:]]


def split_restarts(scale, count=None):
    """Cut a two-source DC sweep, or appended transient runs, where the scale restarts."""
    pieces = _runs(np.asarray(scale))
    if count is not None and len(pieces) != count:
        raise BlockLogError(f"{len(pieces)} sweeps or runs in the file, {count} expected")
    if count is None and (len(pieces) < 2 or len({len(p) for p in pieces}) != 1):
        raise BlockLogError("a two-source sweep whose inner sweeps differ in length")
    return pieces
