#!/usr/bin/env python3
# =============================================================================
# loop_pm.py : loop gain and phase margin by Tian's method
# =============================================================================
"""Combine the two AC runs of the loop bench into the loop gain.

Run 1 drives the series source at the break (voltage injection), run 2 the
shunt source into the return side (current injection). With
    Tv = -v(return) / v(forward)            from run 1
    Ti = i(return) / i(forward)             from run 2
the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), exact for any loading at
the break (Middlebrook's double injection, as Tian's method arranges it).
T is real and positive for negative feedback, so its phase at 10 mHz is the
sense of the loop at DC: near 0 deg for negative feedback, near +-180 deg for
positive feedback.

The inner sense loop's gain G comes from the amplifier's gain FBI to GATE with
the pass gate free (A_free) and held (A_held): A_free = A_held / (1 - G), so
G = 1 - A_held / A_free, positive for positive feedback.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from oplog import OperatingPointError, check_log

CASES = {1: "low_5u", 2: "low_1m", 3: "high_50u", 4: "high_10m"}
INNER_CASE = 4
VOUT_NOMINAL = 1.2
VOUT_TOLERANCE = 0.03
SIGN_AT_HZ = 0.01
MARGIN_FROM_HZ = 10.0


class LoopDataError(RuntimeError):
    pass


# --- Reading wrdata files -----------------------------------------------------

def read_columns(path, vectors, complex_values=True):
    """Return (scale, [vector, ...]) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopDataError(f"{path}: missing")
    width = 3 if complex_values else 2
    if not path.read_text().strip():
        raise LoopDataError(f"{path}: empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise LoopDataError(f"{path}: not numeric ({error})") from None
    if data.shape[1] != width * vectors:
        raise LoopDataError(f"{path}: expected {width * vectors} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise LoopDataError(f"{path}: holds nan or inf")
    scale = data[:, 0]
    values = []
    for index in range(vectors):
        base = index * width
        if complex_values:
            values.append(data[:, base + 1] + 1j * data[:, base + 2])
        else:
            values.append(data[:, base + 1])
    return scale, values


# --- Loop gain ----------------------------------------------------------------

def loop_gain(v_return, v_forward, i_source):
    """Loop gain from run 1 voltages and run 2 source current.

    i_source is ngspice's i(vinj): current into the source's + pin, which
    faces the forward side, so the forward current is -i_source and the
    return side takes the rest of the unit injection.
    """
    tv = -v_return / v_forward
    i_forward = -i_source
    i_return = 1.0 - i_forward
    ti = i_return / i_forward
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def checked_sweep(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size != gain.size or frequency.size < 2:
        raise LoopDataError("frequency and gain must be equal 1-D arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise LoopDataError("frequency must rise monotonically")
    return frequency, gain


def phase_margin(frequency, gain):
    """Worst phase margin over every unity-gain crossing, and its frequency.

    Phase is unwrapped from the lowest frequency, where a stable negative
    feedback loop has a phase near zero.
    """
    frequency, gain = checked_sweep(frequency, gain)
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[0] <= 0.0:
        raise LoopDataError("loop gain is below unity at the lowest frequency")
    crossings = np.nonzero((magnitude_db[:-1] > 0.0) & (magnitude_db[1:] <= 0.0))[0]
    if crossings.size == 0:
        raise LoopDataError("loop gain never falls through unity in the swept range")
    worst = None
    for index in crossings:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180.0 + crossing_phase
        if worst is None or margin < worst[0]:
            worst = (margin, 10.0 ** log_f)
    return worst


def feedback_phase(frequency, gain, at=SIGN_AT_HZ):
    """Phase of the loop gain at one frequency, in degrees from negative feedback.

    The phase is interpolated linearly in log frequency between the two points
    around `at`, stepping across the +-180 deg branch cut, and wrapped to
    -180 to 180 deg.
    """
    frequency, gain = checked_sweep(frequency, gain)
    if frequency[0] > at * (1 + 1e-9) or frequency[-1] < at * (1 - 1e-9):
        raise LoopDataError(f"sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not reach {at:g} Hz")
    index = int(np.clip(np.searchsorted(frequency, at) - 1, 0, frequency.size - 2))
    low, high = frequency[index], frequency[index + 1]
    share = float(np.clip(math.log(at / low) / math.log(high / low), 0.0, 1.0))
    step = np.angle(gain[index + 1] / gain[index])
    phase = np.angle(gain[index]) + share * step
    return math.degrees(math.remainder(phase, 2 * math.pi))


def inner_gain(frequency, gate_free, input_free, gate_held, input_held, at=SIGN_AT_HZ):
    """Gain of the inner sense loop at one frequency, from the free and held runs."""
    frequency, free = checked_sweep(frequency, gate_free / input_free)
    _, held = checked_sweep(frequency, gate_held / input_held)
    inner = 1.0 - held / free
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(math.log(frequency[index] / at)) > 1e-6:
        raise LoopDataError(f"no point at {at:g} Hz for the inner loop")
    return float(inner[index].real)


def loop_figures(frequency, gain):
    """Phase margin and crossover from MARGIN_FROM_HZ up, and the phase at SIGN_AT_HZ.

    The margin is read on the band that the bench swept before its sweep went
    down to 10 mHz. A loop whose sense path feeds back positively sits at
    +-180 deg at 10 mHz, where the unwrap could start on either branch.
    """
    frequency, gain = checked_sweep(frequency, gain)
    band = frequency >= MARGIN_FROM_HZ * (1 - 1e-9)
    margin, crossover = phase_margin(frequency[band], gain[band])
    return margin, crossover, feedback_phase(frequency, gain)


# --- Loop bench -----------------------------------------------------------------

def check_operating_point(path, names=tuple(CASES.values())):
    """Each copy's VOUT regulates and its break is closed at DC.

    The file holds vout, the return side and the forward side of each copy
    in the order of names.
    """
    scale, values = read_columns(path, 3 * len(names), complex_values=False)
    for index, name in enumerate(names):
        vout, fb_return, fb_forward = (values[3 * index + k][0] for k in range(3))
        if abs(vout - VOUT_NOMINAL) > VOUT_TOLERANCE * VOUT_NOMINAL:
            raise LoopDataError(f"{name}: operating point has VOUT = {vout:.4f} V, not regulating")
        if abs(fb_return - fb_forward) > 1e-6:
            raise LoopDataError(f"{name}: the break is not closed at DC")


def read_inner(folder, number):
    frequency, (gate_free, input_free) = read_columns(folder / f"loop_gate_{number}.txt", 2)
    frequency_held, (gate_held, input_held) = read_columns(folder / f"loop_held_{number}.txt", 2)
    band = frequency <= frequency_held[-1] * (1 + 1e-9)
    if band.sum() != frequency_held.size or np.any(np.abs(frequency[band] / frequency_held - 1) > 1e-9):
        raise LoopDataError(f"case {number}: the free and held runs have different frequency points")
    return inner_gain(frequency_held, gate_free[band], input_free[band], gate_held, input_held)


def main(folder=".", cases=CASES, inner_case=INNER_CASE):
    folder = Path(folder)
    check_log(folder / "run.log")
    figures = {}
    for number, name in cases.items():
        check_operating_point(folder / f"loop_op_{number}.txt", (name,))
        frequency, (v_return, v_forward) = read_columns(folder / f"loop_v_{number}.txt", 2)
        frequency_i, (i_source,) = read_columns(folder / f"loop_i_{number}.txt", 1)
        if frequency.size != frequency_i.size or np.any(frequency != frequency_i):
            raise LoopDataError(f"{name}: the two runs have different frequency points")
        gain = loop_gain(v_return, v_forward, i_source)
        margin, crossover, sign = loop_figures(frequency, gain)
        figures[f"pm_{name}_deg"] = margin
        figures[f"crossover_{name}_hz"] = crossover
        figures[f"sign_{name}_deg"] = sign
        if name == "high_10m":
            figures["loop_gain_10m_db"] = 20.0 * math.log10(abs(gain[0]))
    if inner_case is not None:
        figures["inner_gain_10m"] = read_inner(folder, inner_case)
    figures["loop_sign_deg"] = max(abs(figures[f"sign_{n}_deg"]) for n in cases.values())
    for name in (f"pm_{n}_deg" for n in cases.values()):
        print(f"{name} = {figures[name]:.3f}")
    if "loop_gain_10m_db" in figures:
        print(f"loop_gain_10m_db = {figures['loop_gain_10m_db']:.3f}")
    if "inner_gain_10m" in figures:
        print(f"inner_gain_10m = {figures['inner_gain_10m']:.4g}")
    for name in (f"crossover_{n}_hz" for n in cases.values()):
        print(f"{name} = {figures[name]:.6g}")
    for name in (f"sign_{n}_deg" for n in cases.values()):
        print(f"{name} = {figures[name]:.3f}")
    print(f"loop_sign_deg = {figures['loop_sign_deg']:.3f}")
    return figures


def parse_cases(text):
    """Case list of a loop deck other than the four-load one: NAME,NAME,... in run order."""
    names = [name for name in text.split(",") if name]
    unknown = [name for name in names if name not in CASES.values()]
    if not names or unknown or len(set(names)) != len(names):
        raise LoopDataError(f"case list {text!r} must name each of {', '.join(CASES.values())} at most once")
    return {number: name for number, name in enumerate(names, start=1)}


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        if arguments[:1] == ["--cases"]:
            if len(arguments) < 2:
                raise LoopDataError("--cases needs a list")
            cases = parse_cases(arguments[1])
            arguments = arguments[2:]
            run = dict(cases=cases, inner_case=None)
        else:
            run = {}
        main(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."), **run)
    except (LoopDataError, OperatingPointError) as error:
        print(f"loop_pm: {error}", file=sys.stderr)
        sys.exit(1)
