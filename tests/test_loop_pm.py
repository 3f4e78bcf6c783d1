# =============================================================================
# test_loop_pm.py : loop-gain and phase-margin measurement
# =============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop_pm  # noqa: E402
import oplog  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loop"


def two_pole_exact(frequency, inner=0.0):
    """Loop of two_pole.sp, or of rhp_pole.sp with an inner loop gain of 1.7."""
    s = 2j * np.pi * frequency
    first = 1e-3 / (1e-6 * (1 - inner) + s * 159.155e-12)
    second = 1e-3 * 1e3 / (1 + s * 1e3 * 53.0516e-12)
    return_impedance = 100e3 + 1e3 / (1 + s * 1e3 * 53.0516e-12)
    forward_impedance = 1 / (s * 1e-12)
    return first * second * forward_impedance / (return_impedance + forward_impedance)


def single_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


# --- Known answers ----------------------------------------------------------------

def test_two_pole_loop_with_capacitive_input(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "two_pole.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    frequency, (v_return, v_forward) = loop_pm.read_columns(tmp_path / "loop_v_1.txt", 2)
    _, (i_source,) = loop_pm.read_columns(tmp_path / "loop_i_1.txt", 1)
    measured, crossover = loop_pm.phase_margin(frequency, loop_pm.loop_gain(v_return, v_forward, i_source))
    expected, expected_crossover = loop_pm.phase_margin(frequency, two_pole_exact(frequency))
    assert expected == pytest.approx(46.1, abs=0.2)
    assert measured == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)

    voltage_only, _ = loop_pm.phase_margin(frequency, -v_return / v_forward)
    assert voltage_only > expected + 20


def test_single_pole_margin_is_ninety():
    frequency = np.logspace(1, 9, 801)
    margin, crossover = loop_pm.phase_margin(frequency, single_pole(frequency, 1000.0, 1e3))
    assert margin == pytest.approx(90.0, abs=0.2)
    assert crossover == pytest.approx(1e6, rel=0.01)


def test_sign_of_forward_current_matters():
    frequency = np.logspace(1, 9, 401)
    exact = two_pole_exact(frequency)
    # loading terms of the model above, so that the sources can be rebuilt
    s = 2j * np.pi * frequency
    gain = 1e-3 * 1e6 / (1 + s * 1e6 * 159.155e-12) * (1e-3 * 1e3 / (1 + s * 1e3 * 53.0516e-12))
    return_impedance = 100e3 + 1e3 / (1 + s * 1e3 * 53.0516e-12)
    forward_impedance = 1 / (s * 1e-12)
    v_forward = 1 / (1 + gain + return_impedance / forward_impedance)
    v_return = v_forward - 1
    node = 1 / (1 / forward_impedance + (1 + gain) / return_impedance)
    i_source = -node / forward_impedance
    assert np.allclose(loop_pm.loop_gain(v_return, v_forward, i_source), exact, rtol=1e-9)
    assert not np.allclose(loop_pm.loop_gain(v_return, v_forward, -i_source), exact, rtol=0.1)


# --- Worst of several crossings --------------------------------------------------------

def double_crossing(first_margin, second_margin):
    """|T| falls through unity at 1 kHz, rises again near 10 kHz, falls at 100 kHz."""
    frequency = np.logspace(2, 6, 4001)
    log_f = np.log10(frequency)
    magnitude_db = np.interp(log_f, [2, 3, 3.5, 4, 4.01, 4.99, 5, 6], [20, 0, -5, 0, 5, 5, 0, -20])
    phase = np.interp(log_f, [2, 3, 5, 6], [-90, first_margin - 180, second_margin - 180, -200])
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_crossing_is_reported_in_either_order(first, second):
    frequency, gain = double_crossing(first, second)
    margin, crossover = loop_pm.phase_margin(frequency, gain)
    assert margin == pytest.approx(min(first, second), abs=0.5)
    assert crossover == pytest.approx(1e3 if first < second else 1e5, rel=0.02)


def test_no_crossing_fails():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(loop_pm.LoopDataError, match="never falls through unity"):
        loop_pm.phase_margin(frequency, single_pole(frequency, 1000.0, 1e6))


def test_gain_below_unity_at_start_fails():
    frequency = np.logspace(1, 3, 50)
    with pytest.raises(loop_pm.LoopDataError, match="below unity"):
        loop_pm.phase_margin(frequency, single_pole(frequency, 0.5, 1e6))


# --- Sense of the loop at 10 mHz ------------------------------------------------------

def run_case(folder, deck):
    subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    frequency, (v_return, v_forward) = loop_pm.read_columns(folder / "loop_v_1.txt", 2)
    _, (i_source,) = loop_pm.read_columns(folder / "loop_i_1.txt", 1)
    return frequency, loop_pm.loop_gain(v_return, v_forward, i_source)


@pytest.mark.parametrize("deck, inner, sign", [("two_pole.sp", 0.0, 0.0), ("rhp_pole.sp", 1.7, 180.0)])
def test_sense_of_both_known_loops(tmp_path, deck, inner, sign):
    frequency, gain = run_case(tmp_path, deck)
    margin, crossover, measured = loop_pm.loop_figures(frequency, gain)
    expected, expected_crossover = loop_pm.phase_margin(frequency, two_pole_exact(frequency, inner))
    assert abs(measured) == pytest.approx(sign, abs=0.01)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_pole_at_10_mhz_reads_minus_45():
    frequency = np.logspace(-2, 9, 441)
    assert loop_pm.feedback_phase(frequency, single_pole(frequency, 1000.0, 0.01)) == pytest.approx(-45.0, abs=0.01)
    assert loop_pm.feedback_phase(frequency, single_pole(frequency, -1000.0, 0.01)) == pytest.approx(135.0, abs=0.01)


@pytest.mark.parametrize("phase_at, expected", [(100.0, 100.0), (-100.0, -100.0), (185.0, -175.0)])
def test_phase_is_interpolated_at_10_mhz(phase_at, expected):
    # no point at 10 mHz, and in the last case the two points beside it lie
    # on either side of the branch cut (179 and 187 deg)
    frequency = 10 ** np.arange(-2.35, 1.0, 0.2)
    phase = phase_at + 40.0 * (np.log10(frequency) + 2.0)
    gain = 1e3 * np.exp(1j * np.radians(phase))
    assert loop_pm.feedback_phase(frequency, gain) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(1e1, 1e9), (1e-2 * 1.01, 1e9), (1e-4, 9e-3)])
def test_sweep_that_misses_10_mhz_fails(start, stop):
    frequency = np.logspace(np.log10(start), np.log10(stop), 200)
    with pytest.raises(loop_pm.LoopDataError, match="does not reach 0.01 Hz"):
        loop_pm.feedback_phase(frequency, single_pole(frequency, 1000.0, 1e3))


def write_complex(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))


def write_inner(folder, frequency, inner, number=4, held_to=10.0):
    """Free and held runs of an amplifier whose inner loop has the gain `inner`."""
    held = 1000.0 / (1 + 1j * frequency / 1.0)
    free = held / (1 - inner)
    drive = np.full(frequency.size, 2e-5 + 0j)
    write_complex(folder / f"loop_gate_{number}.txt", frequency, free * drive, drive)
    band = frequency <= held_to * (1 + 1e-9)
    ones = np.ones(band.sum(), dtype=complex)
    write_complex(folder / f"loop_held_{number}.txt", frequency[band], held[band], ones)


def bench_folder(folder, cases, inner=-20.0):
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    for number, case in enumerate(cases, 1):
        (folder / f"loop_op_{number}.txt").write_text("0 1.2 0 0.6 0 0.6\n")
        for kind in ("v", "i"):
            (folder / f"loop_{kind}_{number}.txt").write_text((case / f"loop_{kind}_1.txt").read_text())
    frequency, _ = loop_pm.read_columns(folder / "loop_v_1.txt", 2)
    write_inner(folder, frequency, inner)


@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    folders = {}
    for deck in ("two_pole.sp", "rhp_pole.sp"):
        folders[deck] = tmp_path_factory.mktemp(deck.split(".")[0])
        run_case(folders[deck], deck)
    return folders


@pytest.mark.parametrize("positive", [1, 4])
def test_worst_sense_over_the_loads_in_either_order(known_runs, tmp_path, capsys, positive):
    cases = [known_runs["rhp_pole.sp" if number == positive else "two_pole.sp"] for number in range(1, 5)]
    bench_folder(tmp_path, cases)
    figures = loop_pm.main(tmp_path)
    worst = loop_pm.CASES[positive]
    for name in loop_pm.CASES.values():
        assert abs(figures[f"sign_{name}_deg"]) == pytest.approx(180.0 if name == worst else 0.0, abs=0.01)
    assert figures["loop_sign_deg"] == pytest.approx(180.0, abs=0.01)
    out = capsys.readouterr().out
    assert f"sign_{worst}_deg = -179.99" in out
    assert "loop_sign_deg = 179.99" in out


def test_bench_swept_from_10_hz_fails(known_runs, tmp_path):
    bench_folder(tmp_path, [known_runs["two_pole.sp"]] * 4)
    for kind in ("v", "i"):
        path = tmp_path / f"loop_{kind}_3.txt"
        rows = [line for line in path.read_text().splitlines() if float(line.split()[0]) >= 10.0]
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(loop_pm.LoopDataError, match="from 10 Hz .* does not reach 0.01 Hz"):
        loop_pm.main(tmp_path)


# --- Inner sense loop ------------------------------------------------------------------

@pytest.mark.parametrize("inner", [1.7, -26.0, 0.3])
def test_inner_gain_of_a_known_amplifier(tmp_path, inner):
    frequency = np.logspace(-2, 9, 441)
    write_inner(tmp_path, frequency, inner)
    assert loop_pm.read_inner(tmp_path, 4) == pytest.approx(inner, rel=1e-6)


def test_inner_gain_with_free_and_held_swapped_is_wrong():
    frequency = np.logspace(-2, 1, 121)
    held = 1000.0 / (1 + 1j * frequency)
    free = held / (1 - 1.7)
    ones = np.ones(frequency.size)
    assert loop_pm.inner_gain(frequency, free, ones, held, ones) == pytest.approx(1.7)
    assert loop_pm.inner_gain(frequency, held, ones, free, ones) == pytest.approx(1 - 1 / (1 - 1.7))


def test_inner_gain_without_a_point_at_10_mhz_fails():
    frequency = np.logspace(-1.9, 1, 100)
    ones = np.ones(frequency.size)
    with pytest.raises(loop_pm.LoopDataError, match="no point at 0.01 Hz"):
        loop_pm.inner_gain(frequency, ones, ones, ones, ones)


def test_held_run_on_other_frequencies_fails(tmp_path):
    write_inner(tmp_path, np.logspace(-2, 9, 441), -20.0)
    write_inner(tmp_path, np.logspace(-2, 1, 50), -20.0, number=5)
    (tmp_path / "loop_held_5.txt").rename(tmp_path / "loop_held_4.txt")
    with pytest.raises(loop_pm.LoopDataError, match="different frequency points"):
        loop_pm.read_inner(tmp_path, 4)


def test_missing_held_run_fails(known_runs, tmp_path):
    bench_folder(tmp_path, [known_runs["two_pole.sp"]] * 4)
    (tmp_path / "loop_held_4.txt").unlink()
    with pytest.raises(loop_pm.LoopDataError, match="loop_held_4.txt: missing"):
        loop_pm.main(tmp_path)


def test_bench_prints_the_inner_gain(known_runs, tmp_path, capsys):
    bench_folder(tmp_path, [known_runs["two_pole.sp"]] * 4, inner=-26.5)
    figures = loop_pm.main(tmp_path)
    assert figures["inner_gain_10m"] == pytest.approx(-26.5, rel=1e-6)
    assert "inner_gain_10m = -26.5" in capsys.readouterr().out


# --- Two-load mismatch deck ---------------------------------------------------------------

@pytest.mark.parametrize("positive", [1, 2])
def test_two_load_deck_reads_its_own_cases(known_runs, tmp_path, capsys, positive):
    cases = [known_runs["rhp_pole.sp" if number == positive else "two_pole.sp"] for number in (1, 2)]
    bench_folder(tmp_path, cases)
    figures = loop_pm.main(tmp_path, cases=loop_pm.parse_cases("low_1m,high_10m"), inner_case=None)
    worst = ("low_1m", "high_10m")[positive - 1]
    assert abs(figures[f"sign_{worst}_deg"]) == pytest.approx(180.0, abs=0.01)
    assert figures["loop_sign_deg"] == pytest.approx(180.0, abs=0.01)
    assert "pm_low_5u_deg" not in figures and "inner_gain_10m" not in figures
    out = capsys.readouterr().out
    assert f"pm_high_10m_deg = {figures['pm_high_10m_deg']:.3f}" in out
    assert f"loop_sign_deg = {figures['loop_sign_deg']:.3f}" in out


def test_case_list_is_checked():
    assert loop_pm.parse_cases("low_1m,high_10m") == {1: "low_1m", 2: "high_10m"}
    for text in ("", "low_1m,low_1m", "low_2m", "low_1m,,nokit"):
        with pytest.raises(loop_pm.LoopDataError, match="case list"):
            loop_pm.parse_cases(text)


# --- Bad input files -----------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(loop_pm.LoopDataError, match="missing"):
        loop_pm.read_columns(tmp_path / "loop_v_1.txt", 2)


@pytest.mark.parametrize("text, message", [
    ("1 2 3 4 5\n", "columns"),
    ("1 2 x 4 5 6\n", "not numeric"),
    ("1 nan 3 1 5 6\n", "nan"),
    ("", "empty"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "loop_v_1.txt"
    path.write_text(text)
    with pytest.raises(loop_pm.LoopDataError, match=message):
        loop_pm.read_columns(path, 2)


def test_operating_point_off_regulation_fails(tmp_path):
    values = []
    for vout in (1.2, 1.2, 0.9, 1.2):
        values += [0, vout, 0, vout / 2, 0, vout / 2]
    (tmp_path / "loop_op.txt").write_text(" ".join(str(value) for value in values) + "\n")
    with pytest.raises(loop_pm.LoopDataError, match="high_50u: operating point"):
        loop_pm.check_operating_point(tmp_path / "loop_op.txt")


# --- Operating points of the AC runs ----------------------------------------------------

def test_a_failed_source_stepping_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting source stepping\nWarning: source stepping failed\n")
    with pytest.raises(oplog.OperatingPointError, match="line 2: Warning: source stepping failed"):
        oplog.check_log(log)


def test_stepping_that_completes_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                   "Note: Source stepping completed\n")
    oplog.check_log(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(oplog.OperatingPointError, match="missing"):
        oplog.check_log(tmp_path / "run.log")
