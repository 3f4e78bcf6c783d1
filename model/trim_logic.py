# ============================================================================
# trim_logic.py : trim register driving the regulator model, self-checking
# ============================================================================
"""The sign-off's trim_logic bench, run as `python3 -m model.trim_logic`.

The model card comes from block runs and fits of this run, those of the model
bench. The register runs in Icarus inside the ngspice run, and every failed
check is printed and counted in 'failures = N'. A failed run, fit or compile
ends the bench with exit status 1 and no figure.
"""

import random
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import bench, blocks, fit
from model.bench import BenchError, Job
from model.blocks import BlockLogError
from model.fit import FitError

ROOT = Path.cwd()
DECK = ROOT / "trim" / "tb" / "trim_logic.sp"
WRAPPER = ROOT / "trim" / "tb" / "trim_logic.sv"
REGISTER = ROOT / "trim" / "rtl" / "chevlo_trim.sv"
WAVE = "trim_logic_wave.txt"
STIMULUS = "trim_logic_stimulus.sp"

# --- Codes and timing ----------------------------------------------------------------------
# 0, 31 and 16 give the two longest steps, up and down, then eight codes of a
# fixed seed. Each window runs from the latch to the next shift, and its last
# READ_S are read.
FIXED_CODES = (0, 31, 16)
OTHER_CODES = 8
SEED = 1
BITS = 5
UNTRIMMED = 16
BIT_S = 100e-9
EDGE_S = 2e-9
RESET_S = 1e-6
WINDOW_S = 20e-6
READ_S = 2e-6

# --- Tolerances -----------------------------------------------------------------------------
# Levels and steps within a quarter of the smallest code step, VOUT still
# within a twentieth of it over the read span, and the level after reset
# inside the untrimmed band.
LEVEL_STEPS = 0.25
SETTLED_STEPS = 0.05
BAND_V = (1.164, 1.236)

# --- Operating point ---------------------------------------------------------------------
# The deck starts with VIN and the load at zero, so every node of the model sits
# at rest in the operating point and Newton finds it at once; from the full
# supply it wandered between the rails of the gate line on most cards, and only
# gmin stepping recovered it. A log that shows either stepping is refused.
STEPPING = ("gmin stepping", "source stepping")


class CheckError(RuntimeError):
    """A waveform or a schedule that the checks cannot read."""


# --- Schedule ----------------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    kind: str
    code: int
    start: float
    end: float


def bench_codes(seed=SEED):
    others = [code for code in range(2 ** BITS) if code not in FIXED_CODES]
    return list(FIXED_CODES) + random.Random(seed).sample(others, OTHER_CODES)


def code_bits(code):
    """TRIM4 first."""
    if not 0 <= code < 2 ** BITS:
        raise CheckError(f"code {code} outside the trim range")
    return [(code >> k) & 1 for k in reversed(range(BITS))]


def schedule(codes):
    """Edges of the register's four inputs, as (time, level) lists by node,
    and the windows that the checks read: a reset, each code after its
    latch, and a reset again."""
    edges = {"clk": [(0.0, 0)], "data": [(0.0, 0)], "latch": [(0.0, 0)], "reset_n": [(0.0, 0), (RESET_S, 1)]}
    windows = [Window("reset", UNTRIMMED, 0.0, WINDOW_S)]
    now = WINDOW_S
    for code in codes:
        for k, bit in enumerate(code_bits(code)):
            edges["data"].append((now + k * BIT_S, bit))
            edges["clk"] += [(now + (k + 0.5) * BIT_S, 1), (now + (k + 0.75) * BIT_S, 0)]
        edges["latch"] += [(now + BITS * BIT_S, 1), (now + (BITS + 1) * BIT_S, 0)]
        edges["clk"] += [(now + (BITS + 0.5) * BIT_S, 1), (now + (BITS + 0.75) * BIT_S, 0)]
        start = now + (BITS + 1) * BIT_S
        windows.append(Window("code", code, start, start + WINDOW_S))
        now = start + WINDOW_S
    edges["reset_n"] += [(now, 0), (now + RESET_S, 1)]
    windows.append(Window("reset", UNTRIMMED, now, now + WINDOW_S))
    return edges, windows


def pwl_sources(edges, vdd):
    """One PWL source a node at VIN levels, each change an edge of EDGE_S."""
    lines = []
    for node, points in edges.items():
        (moment, level), *changes = points
        words = [f"{moment:.9g} {level * vdd:.6g}"]
        for moment, bit in changes:
            if bit != level:
                words += [f"{moment:.9g} {level * vdd:.6g}", f"{moment + EDGE_S:.9g} {bit * vdd:.6g}"]
                level = bit
        lines.append(f"v{node:<7} {node:<8} 0  pwl(")
        lines += [f"+ {word}" for word in words]
        lines.append("+ )")
    return "\n".join(lines) + "\n"


# --- Readout ------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Reading:
    window: Window
    vout: float
    spread: float
    code: int


def read_windows(time_axis, vout, vin, pins, windows):
    """VOUT's mean and spread over the last READ_S of each window, up to its
    end and not at it, where the next window begins, and the code on the
    TRIM pins there, each pin against half of VIN."""
    time_axis, vout, vin = (np.asarray(a, float) for a in (time_axis, vout, vin))
    pins = [np.asarray(pin, float) for pin in pins]
    if len(pins) != BITS or any(len(a) != len(time_axis) for a in [vout, vin, *pins]):
        raise CheckError("waveform: columns of different lengths, or not five TRIM pins")
    if len(time_axis) < 2 or np.any(np.diff(time_axis) < 0) or not np.isfinite(np.vstack([vout, vin, *pins])).all():
        raise CheckError("waveform: time not rising, or a value that is not finite")
    readings = []
    for window in windows:
        span = (time_axis >= window.end - READ_S) & (time_axis < window.end)
        if span.sum() < 3 or time_axis[-1] < window.end:
            raise CheckError(f"waveform: the run ends before the {window.kind} window at {1e6 * window.start:.2f} us")
        high = [np.mean(pin[span]) > 0.5 * np.mean(vin[span]) for pin in pins]
        code = sum(int(bit) << k for k, bit in zip(reversed(range(BITS)), high))
        readings.append(Reading(window, float(np.mean(vout[span])), float(np.ptp(vout[span])), code))
    return readings


# --- Checks ---------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    name: str
    window: Window
    passed: bool
    detail: str


def expected_levels(untrimmed, ru, rtrim):
    """VOUT at every code from the level at code 16 and the fitted divider."""
    ratio = fit.divider_ratio(ru, rtrim, np.arange(2 ** BITS))
    return untrimmed * ratio[UNTRIMMED] / ratio


def run_checks(readings, ru, rtrim):
    """Every check of the bench. The first reading is the reset that sets
    the code-16 level, and each later reading is checked against it and
    against the reading before it."""
    if len(readings) < 2 or readings[0].window.kind != "reset" or readings[0].window.code != UNTRIMMED:
        raise CheckError("readings: the first window is not the reset to code 16")
    levels = expected_levels(readings[0].vout, ru, rtrim)
    step = np.min(np.diff(levels))
    tolerance = LEVEL_STEPS * step
    checks = []

    def add(name, reading, passed, detail):
        checks.append(Check(name, reading.window, bool(passed), detail))

    low, high = BAND_V
    add("band", readings[0], low <= readings[0].vout <= high,
        f"{readings[0].vout:.5f} V after reset, band {low} V to {high} V")
    for k, reading in enumerate(readings):
        window = reading.window
        add("pins", reading, reading.code == window.code, f"code {reading.code} on TRIM, {window.code} shifted")
        add("settled", reading, reading.spread <= SETTLED_STEPS * step,
            f"VOUT moves {1e3 * reading.spread:.3f} mV over the read span")
        if k == 0:
            continue
        error = reading.vout - levels[window.code]
        add("level", reading, abs(error) <= tolerance,
            f"{reading.vout:.5f} V at code {window.code}, {levels[window.code]:.5f} V expected")
        before = readings[k - 1]
        change, expected = reading.vout - before.vout, levels[window.code] - levels[before.window.code]
        same_sign = np.sign(change) == np.sign(expected) or expected == 0
        add("step", reading, same_sign and abs(change - expected) <= tolerance,
            f"{1e3 * change:.3f} mV from code {before.window.code} to {window.code}, {1e3 * expected:.3f} mV expected")
    return checks


def worst_level_error(readings, ru, rtrim):
    levels = expected_levels(readings[0].vout, ru, rtrim)
    return max(abs(r.vout - levels[r.window.code]) for r in readings[1:])


# --- Runs ----------------------------------------------------------------------------------------

def compile_register(folder):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", "trim_logic.vvp", str(WRAPPER), str(REGISTER)],
                          cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"iverilog: exit status {done.returncode}, see {folder / 'iverilog.log'}")
    return folder / "trim_logic.vvp"


def logic_deck(vdd, stop, step):
    title, rest = DECK.read_text().split("\n", 1)
    return f"{title}\n.param vdd = {vdd}\n.param tstop = {stop:.9g}\n.param tmax = {step:.9g}\n{rest}"


def run_logic(folder, vdd, card, vvp, edges, stop):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(card, folder / "chevlo_fit.inc")
    shutil.copy(bench.OSDI, folder / "chevlo.osdi")
    shutil.copy(vvp, folder / vvp.name)
    (folder / STIMULUS).write_text(pwl_sources(edges, vdd))
    (folder / WAVE).unlink(missing_ok=True)
    run = bench.run_deck(folder, "trim_logic", logic_deck(vdd, stop, 20e-9), "trim_logic")
    for pattern in STEPPING:
        if pattern in run.log.lower():
            raise BenchError(f"trim_logic: the operating point took {pattern}")
    return run


def read_wave(path):
    time_axis, (vout, vin, *rest) = blocks.read_columns(path, 2 + BITS + 1)
    return time_axis, vout, vin, rest[:BITS]


def main():
    header, netlist, work, corner = bench.signoff_environment()
    bench.check_osdi()
    started = time.monotonic()

    codes = bench_codes()
    edges, windows = schedule(codes)
    stop = windows[-1].end
    jobs = bench.card_jobs(work, header, netlist, corner)
    jobs.append(Job("compile", lambda inputs: compile_register(work / "register")))
    jobs.append(Job("logic", lambda inputs: run_logic(work / "logic", corner["vdd"], work / "chevlo_fit.inc",
                                                      inputs["compile"], edges, stop), ("card", "compile")))
    results, times = bench.run_jobs(jobs)
    (work / "jobs.txt").write_text(bench.job_table(times))

    params = results["card"]
    readings = read_windows(*read_wave(work / "logic" / WAVE), windows)
    checks = run_checks(readings, params["ru"], params["rtrim"])
    for check in checks:
        if not check.passed:
            print(f"trim_logic: {check.name} failed, {check.detail}")
    print(f"codes: {' '.join(str(code) for code in codes)}")
    print(f"failures = {sum(not check.passed for check in checks)}")
    print(f"checks = {len(checks)}")
    print(f"worst_level_error_mv = {1e3 * worst_level_error(readings, params['ru'], params['rtrim']):.4g}")
    print(f"vout_code16_v = {readings[0].vout:.5g}")
    print(f"logic_run_s = {results['logic'].seconds:.3g}")
    print(f"trim_logic_s = {time.monotonic() - started:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockLogError, FitError, CheckError, OSError) as error:
        print(f"trim_logic bench: {error}", file=sys.stderr)
        sys.exit(1)
