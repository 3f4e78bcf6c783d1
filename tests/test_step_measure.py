# =============================================================================
# test_step_measure.py : second minimum of the rising load step
# =============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import step_measure  # noqa: E402

RISE, WINDOW_END, FALL = 3e-6, 4.1e-6, 8e-6
REQUEST = ("step: second minimum from step_wave.txt, rising edge at 3E-06 s, window to 4.1E-06 s, "
           "falling edge at 8E-06 s")


def waveform(corners, step=1e-9):
    """VOUT on a 1 ns grid through (time after the rising edge, volts) corners,
    1.2 V before the edge and flat after the last corner up to 14 us."""
    time = np.arange(0, 14e-6 + step / 2, step)
    points = [(0, 1.2), (RISE, 1.2)] + [(RISE + after, volts) for after, volts in corners]
    return time, np.interp(time, *zip(*points))


def measure(corners, **options):
    return step_measure.second_minimum(*waveform(corners), RISE, WINDOW_END, FALL, **options)


# --- Known answers ----------------------------------------------------------------

SS_COLD = [(24e-9, 1.074), (39e-9, 1.172), (100e-9, 1.0919), (400e-9, 1.19), (1.5e-6, 1.195)]


def test_a_rebound_below_the_final_level_gives_the_dip_after_it():
    # the highest VOUT up to 1.1 us is 1.1932 V near the window's end, well after
    # the first rebound at 39 ns
    result = measure(SS_COLD)
    assert result.value == pytest.approx(1.0919, abs=1e-6)
    assert result.time == pytest.approx(RISE + 100e-9, abs=1e-12)
    assert (result.rebound, result.rebound_time) == (pytest.approx(1.172, abs=1e-6),
                                                     pytest.approx(RISE + 39e-9, abs=1e-12))
    assert result.dip_time == pytest.approx(RISE + 24e-9, abs=1e-12)


def test_a_single_dip_with_a_monotonic_recovery_gives_vout_at_the_window_end():
    # 1.06 V at 30 ns, then 1.19 V at 0.5 us and 1.195 V at 1.5 us: 1.193 V at 1.1 us
    result = measure([(30e-9, 1.06), (0.5e-6, 1.19), (1.5e-6, 1.195)])
    assert result.rebound_time is None
    # the last sample at or before 1.1 us, which float rounding of the grid may put 1 ns early
    assert result.value == pytest.approx(1.193, abs=1e-5)
    assert result.time == pytest.approx(WINDOW_END, abs=1.01e-9)


def test_solver_ripple_under_the_hysteresis_is_no_rebound():
    time, vout = waveform([(30e-9, 1.06), (0.5e-6, 1.19), (1.5e-6, 1.195)])
    ripple = np.where(np.arange(time.size) % 2, 0.4e-3, -0.4e-3) * (time > RISE + 40e-9)
    result = step_measure.second_minimum(time, vout + ripple, RISE, WINDOW_END, FALL)
    assert result.rebound_time is None
    assert result.value == pytest.approx(1.193, abs=1e-3)


def test_a_fall_just_over_the_hysteresis_is_a_rebound():
    result = measure([(30e-9, 1.06), (50e-9, 1.15), (60e-9, 1.1485), (0.5e-6, 1.19)])
    assert result.rebound_time == pytest.approx(RISE + 50e-9, abs=1e-12)
    assert result.value == pytest.approx(1.1485, abs=1e-6)
    assert measure([(30e-9, 1.06), (50e-9, 1.15), (60e-9, 1.1495), (0.5e-6, 1.19)]).rebound_time is None


def test_a_ringing_rebound_above_the_final_level_gives_the_dip_after_it():
    result = measure([(27e-9, 1.036), (46e-9, 1.234), (95e-9, 1.092), (300e-9, 1.18), (1.5e-6, 1.195)])
    assert result.value == pytest.approx(1.092, abs=1e-6)
    assert result.rebound == pytest.approx(1.234, abs=1e-6)


# --- Both orders ------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.08, 1.12), (1.12, 1.08)])
def test_the_lower_of_two_later_dips_in_either_order(first, second):
    # two rebounds, the first one lower than the second
    result = measure([(24e-9, 1.06), (40e-9, 1.15), (100e-9, first), (200e-9, 1.19), (300e-9, second),
                      (0.6e-6, 1.195)])
    assert result.rebound_time == pytest.approx(RISE + 40e-9, abs=1e-12)
    assert result.value == pytest.approx(min(first, second), abs=1e-6)
    assert result.time == pytest.approx(RISE + (100e-9 if first < second else 300e-9), abs=1e-12)


@pytest.mark.parametrize("first, second", [(1.15, 1.19), (1.19, 1.15)])
def test_the_first_rebound_counts_whichever_is_higher(first, second):
    result = measure([(24e-9, 1.06), (40e-9, first), (100e-9, 1.10), (200e-9, second), (300e-9, 1.13),
                      (0.6e-6, 1.195)])
    assert result.rebound == pytest.approx(first, abs=1e-6)
    assert result.value == pytest.approx(1.10, abs=1e-6)


def test_the_second_dip_counts_when_it_is_the_deeper_one():
    # the ss_cold waveform of the drawn regulator: first dip 1.0883 V at 24 ns,
    # second dip 1.0730 V at 93 ns, the deepest point of the whole step
    result = measure([(24e-9, 1.0883), (52e-9, 1.1420), (93e-9, 1.0730), (160e-9, 1.1614),
                      (0.5e-6, 1.185), (1.5e-6, 1.195)])
    assert result.dip_time == pytest.approx(RISE + 24e-9, abs=1e-12)
    assert result.rebound_time == pytest.approx(RISE + 52e-9, abs=1e-12)
    assert result.value == pytest.approx(1.0730, abs=1e-6)
    assert result.time == pytest.approx(RISE + 93e-9, abs=1e-12)


def test_the_first_dip_comes_first_in_either_order():
    early = measure([(24e-9, 1.05), (40e-9, 1.15), (100e-9, 1.09), (0.6e-6, 1.195)])
    late = measure([(24e-9, 1.09), (40e-9, 1.15), (100e-9, 1.05), (0.6e-6, 1.195)])
    assert early.dip_time == pytest.approx(RISE + 24e-9, abs=1e-12)
    assert early.value == pytest.approx(1.09, abs=1e-6)
    assert late.dip_time == pytest.approx(RISE + 24e-9, abs=1e-12)
    assert late.value == pytest.approx(1.05, abs=1e-6)
    assert late.time == pytest.approx(RISE + 100e-9, abs=1e-12)


def test_a_climb_under_the_dip_rise_makes_no_dip():
    # a shelf 4 mV above a first low point is part of the same fall, so the dip is
    # the deeper point after it and the shelf is no rebound
    shelf = measure([(20e-9, 1.10), (30e-9, 1.104), (50e-9, 1.06), (80e-9, 1.15), (120e-9, 1.12),
                     (0.6e-6, 1.195)])
    assert shelf.dip_time == pytest.approx(RISE + 50e-9, abs=1e-12)
    assert shelf.rebound_time == pytest.approx(RISE + 80e-9, abs=1e-12)
    assert shelf.value == pytest.approx(1.12, abs=1e-6)
    # 6 mV above it the first low point is a dip of its own
    dip = measure([(20e-9, 1.10), (30e-9, 1.106), (50e-9, 1.06), (80e-9, 1.15), (120e-9, 1.12),
                   (0.6e-6, 1.195)])
    assert dip.dip_time == pytest.approx(RISE + 20e-9, abs=1e-12)
    assert dip.rebound_time == pytest.approx(RISE + 30e-9, abs=1e-12)
    assert dip.value == pytest.approx(1.06, abs=1e-6)


def test_no_second_minimum_when_the_undershoot_comes_after_the_window():
    assert measure([(1.2e-6, 1.2), (1.3e-6, 1.1), (1.4e-6, 1.19)]) is None


# --- Bad input --------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda time, vout: (time, vout[:-1]), "one length"),
    (lambda time, vout: (time, np.where(time > 3.5e-6, np.nan, vout)), "nan"),
    (lambda time, vout: (time[::-1], vout), "backwards"),
    (lambda time, vout: (time[time < 6e-6], vout[time < 6e-6]), "does not cover"),
    (lambda time, vout: (time[:1], vout[:1]), "one length"),
])
def test_a_garbled_waveform_fails(change, message):
    with pytest.raises(step_measure.StepMeasureError, match=message):
        step_measure.second_minimum(*change(*waveform(SS_COLD)), RISE, WINDOW_END, FALL)


def test_a_window_out_of_order_fails():
    with pytest.raises(step_measure.StepMeasureError, match="out of order"):
        step_measure.second_minimum(*waveform(SS_COLD), RISE, FALL + 1e-6, FALL)


# --- Run folder --------------------------------------------------------------------------

def write_run(folder, log, corners=SS_COLD):
    (folder / "run.log").write_text("undershoot_mv = 126\n" + log + "\n")
    time, vout = waveform(corners, step=5e-9)
    np.savetxt(folder / "step_wave.txt", np.column_stack([time, vout]))


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "step_measure.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


def test_the_post_script_prints_the_figure(tmp_path):
    write_run(tmp_path, REQUEST)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "step_second_min_v = 1.0919"


def test_a_log_that_asks_nothing_gets_nothing(tmp_path):
    write_run(tmp_path, "psr_db = 60")
    (tmp_path / "step_wave.txt").unlink()
    done = run_post(tmp_path)
    assert (done.returncode, done.stdout) == (0, "")


def test_a_late_undershoot_prints_no_figure(tmp_path):
    write_run(tmp_path, REQUEST, [(1.2e-6, 1.2), (1.3e-6, 1.1), (1.4e-6, 1.19)])
    done = run_post(tmp_path)
    assert done.returncode == 0
    assert "=" not in done.stdout and "no second minimum" in done.stdout


@pytest.mark.parametrize("spoil, message", [
    (lambda folder: (folder / "step_wave.txt").unlink(), "step_wave.txt: missing"),
    (lambda folder: (folder / "step_wave.txt").write_text("0 1.2\n1e-6 x\n"), "not numeric"),
    (lambda folder: (folder / "step_wave.txt").write_text("0 1.2 7\n1e-6 1.2 7\n"), "columns"),
    (lambda folder: (folder / "run.log").write_text(REQUEST.replace("4.1E-06", "4.1E-0x") + "\n"), "garbled"),
    (lambda folder: (folder / "run.log").write_text(REQUEST[:60] + "\n"), "garbled"),
    (lambda folder: (folder / "run.log").write_text(REQUEST + "\n" + REQUEST + "\n"), "2 times"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, spoil, message):
    write_run(tmp_path, REQUEST)
    spoil(tmp_path)
    with pytest.raises(step_measure.StepMeasureError, match=message):
        step_measure.measure_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 1 and "step_second_min_v" not in done.stdout
    assert message in done.stderr


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(step_measure.StepMeasureError, match="run.log: missing"):
        step_measure.measure_run(tmp_path)


def test_an_unconverged_operating_point_fails(tmp_path):
    write_run(tmp_path, "Warning: source stepping failed\n" + REQUEST)
    done = run_post(tmp_path)
    assert done.returncode == 1 and "step_second_min_v" not in done.stdout
    assert "source stepping failed" in done.stderr
