# =============================================================================
# test_trim_flow.py : figures read from the trim register's flow reports
# =============================================================================
import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "trim" / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("trim_flow", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE = {"detailedroute__route__drc_errors__iter:0": 7, "detailedroute__route__drc_errors": 3}
FINISH = {
    "finish__timing__setup__ws": 76.6396,
    "finish__timing__hold__ws": 0.307935,
    "finish__design__instance__area__stdcell": 596.822,
    "finish__design__instance__area": 2387.29,
}
REPORT = "Corner: slow\nCorner: fast\n"


def make_work(root, route=ROUTE, finish=FINISH, report=REPORT, drc=""):
    folders = flow.stage_folders(root)
    for folder in folders.values():
        folder.mkdir(parents=True)
    if route is not None:
        (folders["logs"] / "5_2_route.json").write_text(json.dumps(route))
    if finish is not None:
        (folders["logs"] / "6_report.json").write_text(json.dumps(finish))
    if report is not None:
        (folders["reports"] / "6_finish.rpt").write_text(report)
    if drc is not None:
        (folders["reports"] / "5_route_drc.rpt").write_text(drc)
    return root


# --- Known answers ----------------------------------------------------------------

def test_figures_come_from_their_metrics(tmp_path):
    figures = flow.read_figures(make_work(tmp_path))
    assert figures == {"violations": 3, "setup_slack_ns": 76.6396, "hold_slack_ns": 0.307935,
                       "area_um2": 596.822}
    assert isinstance(figures["violations"], int)


def test_negative_slack_is_kept(tmp_path):
    finish = {**FINISH, "finish__timing__setup__ws": -1.25, "finish__timing__hold__ws": -0.04}
    figures = flow.read_figures(make_work(tmp_path, finish=finish))
    assert figures["setup_slack_ns"] == -1.25
    assert figures["hold_slack_ns"] == -0.04


# --- Missing or garbled reports -------------------------------------------------------

@pytest.mark.parametrize("missing", ["route", "finish", "report", "drc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowReportError):
        flow.read_figures(make_work(tmp_path, **{missing: None}))


def test_garbled_metrics_fail(tmp_path):
    work = make_work(tmp_path)
    (flow.stage_folders(work)["logs"] / "6_report.json").write_text("{\"finish__timing")
    with pytest.raises(flow.FlowReportError):
        flow.read_figures(work)


@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                 "finish__design__instance__area__stdcell"])
def test_missing_metric_fails(tmp_path, key):
    finish = {name: value for name, value in FINISH.items() if name != key}
    with pytest.raises(flow.FlowReportError):
        flow.read_figures(make_work(tmp_path, finish=finish))


@pytest.mark.parametrize("value", ["0.3", None, True, 1e30, -1e30, float("nan")])
def test_slack_that_is_no_number_fails(tmp_path, value):
    finish = {**FINISH, "finish__timing__hold__ws": value}
    with pytest.raises(flow.FlowReportError):
        flow.read_figures(make_work(tmp_path, finish=finish))


@pytest.mark.parametrize("value", [-1, 2.5])
def test_impossible_violation_count_fails(tmp_path, value):
    route = {"detailedroute__route__drc_errors": value}
    with pytest.raises(flow.FlowReportError):
        flow.read_figures(make_work(tmp_path, route=route))


@pytest.mark.parametrize("report", ["Corner: slow\n", "Corner: fast\n", ""])
def test_report_without_both_corners_fails(tmp_path, report):
    with pytest.raises(flow.FlowReportError):
        flow.read_figures(make_work(tmp_path, report=report))


def test_script_without_flow_gives_no_figure(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "=" not in result.stdout
