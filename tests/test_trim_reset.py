# =============================================================================
# test_trim_reset.py : unknown TRIM bits counted by the reset test
# =============================================================================
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "trim" / "tb" / "reset.py"
CASES = ROOT / "tests" / "cases" / "trim"

spec = importlib.util.spec_from_file_location("trim_reset", SCRIPT)
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)

NAMES = [f"{source}_{inputs}" for inputs in ("unknown", "idle") for source in ("ready", "trim_reset_n")]


def log(bits, done=True):
    """A bench log with the given TRIM bits at each of the eight checks."""
    checks = [(name, when) for when in ("reset", "released") for name in NAMES]
    lines = [f"check {name} {when} trim={value}" for (name, when), value in zip(checks, bits)]
    if done:
        lines.append("done")
    return "\n".join(lines) + "\n"


def run_script(*args, folder):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


# --- Known answers ----------------------------------------------------------------

def test_clean_log_counts_zero():
    assert reset.count_unknown(log(["10000"] * 8)) == 0


def test_x_and_z_bits_are_counted_once_each():
    bits = ["1x0z0", "10000", "xxxxx", "10000", "10000", "1000z", "10000", "10000"]
    assert reset.count_unknown(log(bits)) == 8


def test_upper_case_unknowns_count():
    bits = ["1X000", "Z0000"] + ["10000"] * 6
    assert reset.count_unknown(log(bits)) == 2


# --- Missing or garbled logs --------------------------------------------------------

def test_unfinished_log_fails():
    with pytest.raises(reset.ResetLogError):
        reset.count_unknown(log(["10000"] * 8, done=False))


def test_missing_check_fails():
    with pytest.raises(reset.ResetLogError):
        reset.count_unknown(log(["10000"] * 7))


def test_empty_log_fails():
    with pytest.raises(reset.ResetLogError):
        reset.count_unknown("")


def test_repeated_check_fails():
    text = log(["10000"] * 8).replace("ready_idle released", "ready_idle reset")
    with pytest.raises(reset.ResetLogError):
        reset.count_unknown(text)


@pytest.mark.parametrize("value", ["1000", "100000", "10020", ""])
def test_wrong_width_or_digit_fails(value):
    with pytest.raises(reset.ResetLogError):
        reset.count_unknown(log([value] + ["10000"] * 7))


def test_garbled_check_line_fails():
    text = log(["10000"] * 8).replace("check ready_unknown reset trim=10000",
                                      "check    ready_unknown reset trim=10000")
    with pytest.raises(reset.ResetLogError):
        reset.count_unknown(text)


# --- Icarus runs --------------------------------------------------------------------

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@icarus
def test_register_has_no_unknown_output(tmp_path):
    result = run_script(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "unknown_outputs = 0"


@icarus
def test_two_unreset_bits_count_sixteen(tmp_path):
    result = run_script("--rtl", str(CASES / "chevlo_trim_partial_reset.sv"), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "unknown_outputs = 16"


@icarus
@pytest.mark.parametrize("case", ["chevlo_trim_broken.sv", "chevlo_trim_stops.sv", "nowhere.sv"])
def test_failed_compile_or_run_gives_no_figure(tmp_path, case):
    result = run_script("--rtl", str(CASES / case), folder=tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
