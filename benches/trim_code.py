#!/usr/bin/env python3
# =============================================================================
# trim_code.py : code on TRIM at the end of a start-up or brown-out run
# =============================================================================
"""Post script of the start and brown-out benches. The deck writes VIN, READY
and TRIM4 to TRIM0 into a wave file and asks for the code with one line in its
log. The code is read against half the input at the last point, and only when
every output lies within 10 mV of its rail, because a latch settled wrongly by
the solver can leave an output between the rails or above VIN. A brown-out run
also names the time of its latch edge, and gets the code's verdict and the
time READY spent below half the input after it, provided READY was high at
the latch, since a code shifted in under reset never reaches the register."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_pm import LoopDataError, read_columns  # noqa: E402
from oplog import RunLogError, asked_line  # noqa: E402

RAIL_TOLERANCE = 10e-3
READY_HIGH = 0.9
BITS = ("trim4", "trim3", "trim2", "trim1", "trim0")
SHIFTED_CODE = 5
RESET_CODE = 16

PREFIX = "trim code from "
REQUEST = re.compile(re.escape(PREFIX) + r"(\S+)(?:, latched at (\S+) s)?")


class TrimCodeError(RuntimeError):
    pass


@dataclass
class Reading:
    code: int
    worst_bit: str
    worst_off: float
    ready_low: float
    ready_at_latch: float


# --- Measure -----------------------------------------------------------------------

def low_time(time, vin, ready, since):
    """Time after since that READY spends below half the input, each crossing
    interpolated between the points around it."""
    below = np.asarray(ready, float) - np.asarray(vin, float) / 2
    total = 0.0
    for index in range(1, len(time)):
        start, stop = time[index - 1], time[index]
        if stop <= since:
            continue
        first, second = below[index - 1], below[index]
        if first < 0 and second < 0:
            span = (start, stop)
        elif first < 0 <= second:
            span = (start, start + (stop - start) * first / (first - second))
        elif second < 0 <= first:
            span = (start + (stop - start) * first / (first - second), stop)
        else:
            continue
        total += max(0.0, span[1] - max(span[0], since))
    return total


def read_code(time, vin, ready, bits, latched=None):
    """The code at the last point, the bit furthest from its rail and how far,
    and READY's low time after latched (0 when latched is None)."""
    time = np.asarray(time, float)
    columns = [np.asarray(column, float) for column in (vin, ready, *bits)]
    if len(bits) != len(BITS):
        raise TrimCodeError(f"{len(bits)} TRIM outputs, not {len(BITS)}")
    if time.ndim != 1 or time.size < 2 or any(column.shape != time.shape for column in columns):
        raise TrimCodeError("time, VIN, READY and the outputs must be vectors of one length")
    if np.any(np.diff(time) < 0):
        raise TrimCodeError("time runs backwards in the waveform")
    top = columns[0][-1]
    if top <= 0:
        raise TrimCodeError(f"the input ends at {top:g} V")
    code, worst_bit, worst_off = 0, None, -1.0
    for name, column in zip(BITS, columns[2:]):
        level = column[-1]
        high = level > top / 2
        code = 2 * code + int(high)
        off = abs(top - level) if high else abs(level)
        if off > worst_off:
            worst_bit, worst_off = name, off
    since = time[-1] if latched is None else latched
    if latched is not None and not time[0] <= latched < time[-1]:
        raise TrimCodeError(f"the latch at {latched:g} s lies outside the run")
    ready_share = np.interp(since, time, columns[1] / np.maximum(columns[0], 1e-3))
    return Reading(code, worst_bit, worst_off, low_time(time, columns[0], columns[1], since), float(ready_share))


# --- Run folder ----------------------------------------------------------------------------

def request(log):
    """(wave file, latch time or None) that the deck's log asks for, or None."""
    try:
        asked = asked_line(log, PREFIX, "the code")
    except RunLogError as error:
        raise TrimCodeError(str(error)) from None
    if asked is None:
        return None
    match = REQUEST.fullmatch(asked)
    if not match:
        raise TrimCodeError(f"{log}: garbled request '{asked}'")
    try:
        latched = None if match.group(2) is None else float(match.group(2))
    except ValueError:
        raise TrimCodeError(f"{log}: garbled request '{asked}'") from None
    return match.group(1), latched


def measure_run(folder):
    """Print the figures of a run whose log asks for them; None for one that asks nothing."""
    folder = Path(folder)
    asked = request(folder / "run.log")
    if asked is None:
        return None
    wave, latched = asked
    try:
        time, columns = read_columns(folder / wave, 2 + len(BITS), complex_values=False)
    except LoopDataError as error:
        raise TrimCodeError(str(error)) from None
    reading = read_code(time, columns[0], columns[1], columns[2:], latched)
    if reading.worst_off >= RAIL_TOLERANCE:
        print(f"trim_code: {reading.worst_bit} ends {1e3 * reading.worst_off:.1f} mV off its rail, no code")
        return reading
    if latched is not None and reading.ready_at_latch < READY_HIGH:
        print(f"trim_code: READY was at {100 * reading.ready_at_latch:.0f} % of VIN at the latch, no code")
        return reading
    print(f"start_code = {reading.code}")
    if latched is not None:
        stray = int(reading.code not in (SHIFTED_CODE, RESET_CODE))
        print(f"brownout_code = {reading.code}")
        print(f"brownout_stray = {stray}")
        print(f"ready_low_us = {1e6 * reading.ready_low:.6g}")
    return reading


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        measure_run(folder)
    except TrimCodeError as error:
        print(f"trim_code: {error}", file=sys.stderr)
        sys.exit(1)
