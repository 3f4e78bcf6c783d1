# ============================================================================
# test_sizing_cli.py : command line, dry run and apply
# ============================================================================

import json
import shutil
import subprocess
import sys
from pathlib import Path

from sizing.netlist import find_instance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"


def sizing(*arguments):
    return subprocess.run([sys.executable, "-m", "sizing", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_a_dry_run_shows_the_first_batch_and_its_deck(tmp_path):
    result = sizing("run", CASES / "divider.toml", "--dry-run", "--scratch", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "divider: 1 factors, 2^1 full, 5 runs, 3 corners, 1 benches" in result.stdout
    assert "    30.0000" in result.stdout and "    80.0000" in result.stdout
    deck = (tmp_path / "dry_run" / "run.sp").read_text()
    assert deck.startswith("Divider current testbench for the sizing tool\n* corner tt")
    cell = (tmp_path / "dry_run" / "cells" / "divider_cell.sp").read_text()
    assert cell.count("l=55") == 12


def test_a_faulty_problem_gives_one_clear_line(tmp_path):
    problem = tmp_path / "bad.toml"
    problem.write_text('name = "bad"\nfactors = []\n')
    result = sizing("run", problem, "--dry-run")
    assert result.returncode == 1
    assert result.stderr.strip() == "sizing: bad.toml: unknown key factors"


def final_sizes(folder, value):
    shutil.copy(CASES / "divider_cell.sp", folder / "divider_cell.sp")
    targets = [{"file": "divider_cell.sp", "subckt": "test_div", "instance": name}
               for name in ("xrt1", "xrt6", "xrb6")]
    data = {"root": ".", "sizes": [{"name": "unit_l", "parameter": "l", "value": 52.53,
                                    "targets": targets}]}
    path = folder / "final.json"
    path.write_text(json.dumps(data))
    return path


def test_apply_writes_the_final_sizes_into_the_cell(tmp_path):
    final = final_sizes(tmp_path, 52.53)
    result = sizing("apply", final)
    assert result.returncode == 0, result.stderr
    assert "3 values changed" in result.stdout
    text = (tmp_path / "divider_cell.sp").read_text()
    for name in ("xrt1", "xrt6", "xrb6"):
        assert find_instance(text, "test_div", name).parameters["l"] == "52.53"
    assert find_instance(text, "test_div", "xrt2").parameters["l"] == "40"


def test_apply_dry_run_leaves_the_cell_alone(tmp_path):
    final = final_sizes(tmp_path, 52.53)
    result = sizing("apply", final, "--dry-run")
    assert result.returncode == 0
    assert "xrt6 l 40 -> 52.53" in result.stdout
    assert (tmp_path / "divider_cell.sp").read_text() == (CASES / "divider_cell.sp").read_text()


def test_apply_without_final_sizes_fails(tmp_path):
    result = sizing("apply", tmp_path / "final.json")
    assert result.returncode == 1
    assert "no final sizes at" in result.stderr
