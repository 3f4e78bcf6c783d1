#!/usr/bin/env python3
# =============================================================================
# step_measure.py : second minimum of the rising load step
# =============================================================================
"""The step bench's post script. It refuses a run whose operating point did
not converge, as benches/oplog.py does, and then reads the second minimum that
the step deck asks for with one line in its log, so that the search for the
first rebound, a loop over the samples with a hysteresis, is Python with tests
of its own rather than ngspice control code."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_pm import LoopDataError, read_columns  # noqa: E402
from oplog import OperatingPointError, RunLogError, asked_line, check_log  # noqa: E402

# A dip counts once VOUT has climbed this far from its lowest point, and a
# rebound once VOUT has fallen this far from its highest, so that the solver's
# steps on a falling or climbing VOUT are taken for neither.
DIP_RISE = 5e-3
HYSTERESIS = 1e-3

PREFIX = "step: second minimum from "
REQUEST = re.compile(re.escape(PREFIX) + r"(\S+), rising edge at (\S+) s, window to (\S+) s, "
                     r"falling edge at (\S+) s")


class StepMeasureError(RuntimeError):
    pass


@dataclass
class SecondMinimum:
    dip_time: float
    rebound_time: float
    rebound: float
    time: float
    value: float


# --- Measure ---------------------------------------------------------------------------

def second_minimum(time, vout, rise, window_end, fall, dip_rise=DIP_RISE, hysteresis=HYSTERESIS):
    """The lowest VOUT after the rebound that follows the first dip, or None when
    VOUT has made no dip by window_end.

    The first dip is the lowest VOUT from the rising edge up to the first time VOUT
    stands dip_rise above it. The rebound is the first highest point after that which
    VOUT then falls from by more than the hysteresis before window_end. A recovery
    without one has no rebound (rebound_time is None), and its figure is the lowest
    VOUT from its highest point to window_end, which is VOUT at window_end when it
    climbs all the way.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or time.size < 2:
        raise StepMeasureError("time and VOUT must be two vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vout))):
        raise StepMeasureError("the waveform holds nan or inf")
    if np.any(np.diff(time) < 0):
        raise StepMeasureError("time runs backwards in the waveform")
    if not rise < window_end <= fall:
        raise StepMeasureError(f"window {rise:g} s, {window_end:g} s, {fall:g} s is out of order")
    if time[0] > rise or time[-1] < fall:
        raise StepMeasureError(f"the waveform ({time[0]:g} s to {time[-1]:g} s) does not cover "
                               f"{rise:g} s to {fall:g} s")

    window = np.flatnonzero((time >= rise) & (time <= window_end))
    lowest = np.minimum.accumulate(vout[window])
    climbed = np.flatnonzero(vout[window] - lowest > dip_rise)
    if climbed.size == 0:
        return None
    first = window[0] + int(np.argmin(vout[window[:climbed[0] + 1]]))
    last = window[-1]

    peak, rebound = window[climbed[0]], None
    for index in range(peak + 1, last + 1):
        if vout[index] > vout[peak]:
            peak = index
        elif vout[peak] - vout[index] > hysteresis:
            rebound = peak
            break

    start = peak if rebound is None else rebound
    dip = start + int(np.argmin(vout[start:last + 1]))
    return SecondMinimum(float(time[first]), None if rebound is None else float(time[rebound]),
                         float(vout[start]), float(time[dip]), float(vout[dip]))


# --- Run folder -------------------------------------------------------------------------

def request(log):
    """(wave file, rising edge, window end, falling edge) that the step deck's log asks
    for, or None for a log that asks nothing."""
    try:
        asked = asked_line(log, PREFIX, "the second minimum")
    except RunLogError as error:
        raise StepMeasureError(str(error)) from None
    if asked is None:
        return None
    match = REQUEST.fullmatch(asked)
    try:
        times = [float(text) for text in match.groups()[1:]] if match else None
    except ValueError:
        times = None
    if times is None:
        raise StepMeasureError(f"{log}: garbled request '{asked}'")
    return (match.group(1), *times)


def measure_run(folder):
    """Print step_second_min_v for a run whose log asks for it. Returns the result,
    None for a run that asks nothing or whose first dip comes too late."""
    folder = Path(folder)
    asked = request(folder / "run.log")
    if asked is None:
        return None
    wave, rise, window_end, fall = asked
    try:
        time, (vout,) = read_columns(folder / wave, 1, complex_values=False)
    except LoopDataError as error:
        raise StepMeasureError(str(error)) from None
    result = second_minimum(time, vout, rise, window_end, fall)
    if result is None:
        print("step: no second minimum, VOUT makes no dip until 1 us after the edge ends")
        return None
    print(f"step_second_min_v = {result.value:.6g}")
    return result


if __name__ == "__main__":
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        check_log(folder / "run.log")
        measure_run(folder)
    except (OperatingPointError, StepMeasureError) as error:
        print(f"step_measure: {error}", file=sys.stderr)
        sys.exit(1)
