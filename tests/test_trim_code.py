# =============================================================================
# test_trim_code.py : code on TRIM after a start-up or brown-out run
# =============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_code  # noqa: E402


def run_wave(code, vin=1.8, off=None, ready_low=None, step=10e-9, end=100e-6):
    """VIN, READY and TRIM4 to TRIM0 on a grid, the outputs at code from the start.
    off = (bit, volts) moves one output's last point; ready_low = (start, stop)
    takes READY to 0 with 1 ns edges between those times."""
    time = np.arange(0, end + step / 2, step)
    supply = np.full_like(time, vin)
    ready = np.full_like(time, vin)
    if ready_low:
        start, stop = ready_low
        ready = np.interp(time, [0, start, start + 1e-9, stop, stop + 1e-9, end], [vin, vin, 0, 0, vin, vin])
    bits = []
    for index in range(5):
        level = vin if (code >> (4 - index)) & 1 else 0.0
        column = np.full_like(time, level)
        if off and off[0] == index:
            column[-1] = off[1]
        bits.append(column)
    return time, supply, ready, bits


# --- Known answers -----------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 5, 16, 19, 31])
def test_the_code_is_read_most_significant_bit_first(code):
    assert trim_code.read_code(*run_wave(code)).code == code


def test_an_output_above_the_input_is_off_its_rail():
    # the ss_cold case: trim0 at 1.156 V with VIN at 1.124 V
    reading = trim_code.read_code(*run_wave(19, vin=1.124, off=(4, 1.156)))
    assert (reading.worst_bit, reading.worst_off) == ("trim0", pytest.approx(0.032))


@pytest.mark.parametrize("first, second", [(0.004, 0.012), (0.012, 0.004)])
def test_the_furthest_output_from_its_rail_is_reported_in_either_order(first, second):
    time, vin, ready, bits = run_wave(16)
    bits[0][-1] = 1.8 - first
    bits[4][-1] = second
    reading = trim_code.read_code(time, vin, ready, bits)
    assert reading.worst_off == pytest.approx(max(first, second))
    assert reading.worst_bit == ("trim0" if second > first else "trim4")


def test_ready_low_time_counts_after_the_latch_only():
    # on the 10 ns grid each 1 ns edge crosses half the input 5 ns after it starts
    wave = run_wave(16, ready_low=(10e-6, 12.5e-6))
    assert trim_code.read_code(*wave, latched=5e-6).ready_low == pytest.approx(2.5e-6, abs=1e-10)
    assert trim_code.read_code(*wave, latched=11e-6).ready_low == pytest.approx(1.505e-6, abs=1e-10)
    assert trim_code.read_code(*wave).ready_low == 0


# --- Run folder ----------------------------------------------------------------------------

def write_run(folder, request, wave):
    (folder / "run.log").write_text("settle_us = 7.1\n" + request + "\n")
    time, vin, ready, bits = wave
    columns = [time]
    for column in (vin, ready, *bits):
        columns += [time, column]
    np.savetxt(folder / "trim.txt", np.column_stack(columns)[:, 1:])


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim_code.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


def test_a_start_run_prints_its_code(tmp_path):
    write_run(tmp_path, "trim code from trim.txt", run_wave(16))
    done = run_post(tmp_path)
    assert (done.returncode, done.stdout.strip()) == (0, "start_code = 16")


@pytest.mark.parametrize("code, stray", [(5, 0), (16, 0), (4, 1), (21, 1)])
def test_a_brownout_run_prints_its_verdict(tmp_path, code, stray):
    write_run(tmp_path, "trim code from trim.txt, latched at 5.2e-05 s", run_wave(code, ready_low=(60e-6, 61e-6)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert f"brownout_code = {code}" in lines and f"brownout_stray = {stray}" in lines
    assert "ready_low_us = 1" in lines


def test_an_output_off_its_rail_prints_no_code(tmp_path):
    write_run(tmp_path, "trim code from trim.txt", run_wave(19, vin=1.124, off=(4, 1.156)))
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "=" not in done.stdout and "trim0 ends 32.0 mV off its rail" in done.stdout


def test_a_latch_under_reset_prints_no_code(tmp_path):
    write_run(tmp_path, "trim code from trim.txt, latched at 5.2e-05 s", run_wave(16, ready_low=(50e-6, 61e-6)))
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "=" not in done.stdout and "READY was at 0 % of VIN at the latch" in done.stdout


def test_a_log_that_asks_nothing_gets_nothing(tmp_path):
    write_run(tmp_path, "start: output never settled, no figure", run_wave(16))
    done = run_post(tmp_path)
    assert (done.returncode, done.stdout) == (0, "")


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "trim.txt").unlink(), "trim.txt: missing"),
    (lambda folder: (folder / "trim.txt").write_text("0 1.8\n1e-6 x\n"), "not numeric"),
    (lambda folder: (folder / "trim.txt").write_text("0 1.8 0 1.8\n1e-6 1.8 1e-6 1.8\n"), "columns"),
    (lambda folder: (folder / "run.log").write_text("trim code from trim.txt, latched at 5e-0x s\n"), "garbled"),
    (lambda folder: (folder / "run.log").write_text("trim code from trim.txt, latched at 1 s\n"), "outside the run"),
    (lambda folder: (folder / "run.log").write_text("trim code from trim.txt\ntrim code from trim.txt\n"),
     "2 times"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, spoil, message):
    write_run(tmp_path, "trim code from trim.txt, latched at 5e-06 s", run_wave(16))
    spoil(tmp_path)
    with pytest.raises(trim_code.TrimCodeError, match=message):
        trim_code.measure_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 1 and "start_code" not in done.stdout
    assert message in done.stderr


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(trim_code.TrimCodeError, match="run.log: missing"):
        trim_code.measure_run(tmp_path)
