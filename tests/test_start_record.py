# =============================================================================
# test_start_record.py : record of the whole circuit's 1 ms ramp
# =============================================================================
import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import start_record  # noqa: E402


def run_folder(root, name, log, post=None):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def read(path):
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return list(csv.reader(lines))


def test_each_run_gives_its_figures_or_its_failure(tmp_path):
    runs = tmp_path / "start"
    run_folder(runs, "tt_tramp_1m", "settle_us = 0\nstart: steps of about 2E-07 s\nv_reg_v = 1.1713\n",
               "start_code = 16\n")
    run_folder(runs, "ss_cold_tramp_1m", "start: output never settled, no figure\n",
               "trim_code: trim0 ends 32.0 mV off its rail, no code\n")
    record = tmp_path / "start_1ms.csv"
    start_record.record(runs, record, "abc1234")
    rows = read(record)
    assert rows[0] == ["run", "settle_us", "v_reg_v", "start_code", "status", "notes"]
    assert rows[1] == ["ss_cold_tramp_1m", "", "", "", "failed",
                       "output never settled, no figure; trim0 ends 32.0 mV off its rail, no code"]
    assert rows[2] == ["tt_tramp_1m", "0", "1.1713", "16", "figures", ""]
    assert "commit abc1234" in record.read_text().splitlines()[1]


def test_a_run_without_its_log_fails(tmp_path):
    (tmp_path / "start" / "tt_tramp_1m").mkdir(parents=True)
    with pytest.raises(start_record.RecordError, match="no run.log"):
        start_record.record(tmp_path / "start", tmp_path / "out.csv", "abc1234")


def test_a_figure_printed_twice_fails(tmp_path):
    run_folder(tmp_path / "start", "tt_tramp_1m", "settle_us = 1\nsettle_us = 2\n")
    with pytest.raises(start_record.RecordError, match="printed twice"):
        start_record.record(tmp_path / "start", tmp_path / "out.csv", "abc1234")


def test_no_runs_fails(tmp_path):
    with pytest.raises(start_record.RecordError, match="no run folders"):
        start_record.record(tmp_path / "missing", tmp_path / "out.csv", "abc1234")
