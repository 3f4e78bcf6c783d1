# ============================================================================
# test_oplog.py : unconverged operating points in bench and sizing logs
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from sizing.convergence import UNCONVERGED
from sizing.spice import SimulationError, parse_log

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import oplog  # noqa: E402

CLEAN = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
vout_err_mv = 5.3800000000e-01
Note: Simulation executed from .control section
"""


def write_log(folder, text):
    path = folder / "run.log"
    path.write_text(text)
    return path


def unconverged(message):
    return CLEAN.replace("Note: Source stepping completed\n", f"Warning: {message.capitalize()}\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "oplog.py")], cwd=folder,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


# --- Each message refused ----------------------------------------------------

@pytest.mark.parametrize("message", UNCONVERGED)
def test_the_bench_check_refuses_each_message(tmp_path, message):
    log = write_log(tmp_path, unconverged(message))
    with pytest.raises(oplog.OperatingPointError, match=f"line 4: Warning: {message.capitalize()}"):
        oplog.check_log(log)
    result = run_script(tmp_path)
    assert result.returncode == 1 and "oplog:" in result.stderr


@pytest.mark.parametrize("message", UNCONVERGED)
def test_the_sizing_runner_refuses_each_message(tmp_path, message):
    log = write_log(tmp_path, unconverged(message))
    with pytest.raises(SimulationError, match="operating point not converged at line 4"):
        parse_log(log, ["vout_err_mv"])


# --- Clean and missing logs --------------------------------------------------

def test_a_clean_log_passes_both(tmp_path):
    log = write_log(tmp_path, CLEAN)
    oplog.check_log(log)
    assert run_script(tmp_path).returncode == 0
    assert parse_log(log, ["vout_err_mv"]) == {"vout_err_mv": pytest.approx(0.538)}


def test_a_missing_log_fails_both(tmp_path):
    with pytest.raises(oplog.OperatingPointError, match="missing"):
        oplog.check_log(tmp_path / "run.log")
    assert run_script(tmp_path).returncode == 1
    with pytest.raises(SimulationError, match="no log at"):
        parse_log(tmp_path / "run.log", ["vout_err_mv"])
