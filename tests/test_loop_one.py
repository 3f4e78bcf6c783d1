# =============================================================================
# test_loop_one.py : phase margin of a one-load loop deck
# =============================================================================
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
SCRIPT = ROOT / "benches" / "loop_one.py"

spec = importlib.util.spec_from_file_location("loop_one", SCRIPT)
loop_one = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_one)


def regulating_folder(folder, vout=1.2):
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    (folder / "loop_op.txt").write_text(f"0 {vout} 0 {vout / 2} 0 {vout / 2}\n")
    return folder


def run_case(folder, deck):
    subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, check=True,
                   capture_output=True, timeout=60)
    return folder


@pytest.fixture(scope="module")
def two_pole_runs(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("two_pole"), "two_pole.sp")


@pytest.fixture(scope="module")
def rhp_pole_runs(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("rhp_pole"), "rhp_pole.sp")


def copy_case(source, folder, name):
    shutil.copy(source / "loop_v_1.txt", folder / f"loop_v_{name}.txt")
    shutil.copy(source / "loop_i_1.txt", folder / f"loop_i_{name}.txt")


# --- Known answer ------------------------------------------------------------------

def test_two_pole_loop_through_the_script(two_pole_runs, tmp_path, capsys):
    copy_case(two_pole_runs, regulating_folder(tmp_path), "high_10m")
    name, margin, sign = loop_one.main(tmp_path)
    assert name == "high_10m"
    assert margin == pytest.approx(46.1, abs=0.5)
    assert sign == pytest.approx(0.0, abs=0.01)
    out = capsys.readouterr().out
    assert "pm_high_10m_deg = 46." in out
    assert "sign_high_10m_deg = -0.001" in out
    assert "loop_sign_deg = 0.001" in out


def test_positive_feedback_loop_through_the_script(rhp_pole_runs, tmp_path, capsys):
    copy_case(rhp_pole_runs, regulating_folder(tmp_path), "high_10m")
    name, margin, sign = loop_one.main(tmp_path)
    assert margin == pytest.approx(46.0, abs=0.5)
    assert sign == pytest.approx(-180.0, abs=0.01)
    out = capsys.readouterr().out
    assert "sign_high_10m_deg = -179.999" in out
    assert "loop_sign_deg = 179.999" in out


# --- Refused runs --------------------------------------------------------------------

def test_no_case_file_fails(tmp_path):
    with pytest.raises(loop_one.LoopDataError, match="found 0"):
        loop_one.main(regulating_folder(tmp_path))


def test_two_case_files_fail(two_pole_runs, tmp_path):
    regulating_folder(tmp_path)
    copy_case(two_pole_runs, tmp_path, "low_5u")
    copy_case(two_pole_runs, tmp_path, "high_10m")
    with pytest.raises(loop_one.LoopDataError, match="found 2"):
        loop_one.main(tmp_path)


def test_output_off_regulation_fails(two_pole_runs, tmp_path):
    copy_case(two_pole_runs, regulating_folder(tmp_path, vout=0.9), "low_5u")
    with pytest.raises(loop_one.LoopDataError, match="low_5u: operating point"):
        loop_one.main(tmp_path)


def test_garbled_current_run_fails(two_pole_runs, tmp_path):
    copy_case(two_pole_runs, regulating_folder(tmp_path), "low_5u")
    (tmp_path / "loop_i_low_5u.txt").write_text("1 2 x\n")
    with pytest.raises(loop_one.LoopDataError, match="not numeric"):
        loop_one.main(tmp_path)


def test_sweep_from_100_hz_fails(two_pole_runs, tmp_path):
    copy_case(two_pole_runs, regulating_folder(tmp_path), "high_10m")
    for kind in ("v", "i"):
        path = tmp_path / f"loop_{kind}_high_10m.txt"
        rows = [line for line in path.read_text().splitlines() if float(line.split()[0]) >= 100.0]
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(loop_one.LoopDataError, match="does not reach 0.01 Hz"):
        loop_one.main(tmp_path)


def test_unconverged_operating_point_fails(two_pole_runs, tmp_path):
    copy_case(two_pole_runs, regulating_folder(tmp_path), "low_5u")
    (tmp_path / "run.log").write_text("Warning: source stepping failed\n")
    with pytest.raises(loop_one.OperatingPointError, match="source stepping failed"):
        loop_one.main(tmp_path)
