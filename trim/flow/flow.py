#!/usr/bin/env python3
# =============================================================================
# flow.py : trim register through the OpenROAD flow
# =============================================================================
"""Run chevlo_trim through the stock OpenROAD flow on sky130hd to the routed
and extracted design, and print its routed DRC violations, its worst setup
and hold slack over the slow and fast corners, and its cell area. The work
goes to $SIGNOFF_DIR/flow under signoff, else build/trim_flow. A failed step
or a missing or garbled report exits 1 with no figure."""

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parents[1]
RTL = ROOT / "trim" / "rtl" / "chevlo_trim.sv"

DESIGN = "chevlo_trim"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORES = 2

# figure, stage metrics file, metric
METRICS = (
    ("violations", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("area_um2", "6_report.json", "finish__design__instance__area__stdcell"),
)


class FlowReportError(RuntimeError):
    pass


def stage_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: Path(work) / name / tail for name in ("logs", "reports", "results")}


def read_metric(path, key):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")

    # OpenSTA reports a slack of 1e30 when nothing is timed
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise FlowReportError(f"{path}: {key} is {value!r}, nothing timed")
    return value


def check_corners(report):
    """The final report must show every corner, or the slack is one corner's."""
    report = Path(report)
    if not report.is_file():
        raise FlowReportError(f"{report}: missing")
    text = report.read_text(errors="replace")
    for corner in CORNERS:
        if f"Corner: {corner}" not in text:
            raise FlowReportError(f"{report}: corner {corner} not reported")


def read_figures(work):
    """The flow's figures from the metrics and reports under one work folder."""
    folders = stage_folders(work)
    drc = folders["reports"] / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowReportError(f"{drc}: missing")
    check_corners(folders["reports"] / "6_finish.rpt")

    figures = {}
    for name, stage, key in METRICS:
        figures[name] = read_metric(folders["logs"] / stage, key)
    if figures["violations"] < 0 or figures["violations"] != int(figures["violations"]):
        raise FlowReportError(f"violations is {figures['violations']!r}")
    figures["violations"] = int(figures["violations"])
    if figures["area_um2"] <= 0:
        raise FlowReportError(f"area_um2 is {figures['area_um2']!r}")
    return figures


def run_flow(work):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise SystemExit("trim_flow: FLOW_HOME is not set, no figure")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The last stage's log is the target, so the flow stops before its GDS merge.
    target = stage_folders(work)["logs"] / "6_report.log"
    command = [
        "make", "-C", home,
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        f"TRIM_RTL={RTL}",
        f"TRIM_FLOW={FLOW}",
        f"NUM_CORES={CORES}",
        str(target),
    ]
    # Under make test the outer make's jobserver reaches the flow through
    # MAKEFLAGS, and the flow's stages then ran out of order (a floorplan SDC
    # wanted before it was written), so the flow gets a make of its own.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
        except OSError as error:
            raise SystemExit(f"trim_flow: make did not start ({error}), no figure")
    seconds = time.monotonic() - start
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"trim_flow: the flow exited with {result.returncode}, no figure")
    return seconds


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "trim_flow"
    seconds = run_flow(work.resolve())
    try:
        figures = read_figures(work)
    except FlowReportError as error:
        raise SystemExit(f"trim_flow: {error}, no figure")
    print(f"trim_flow: routed in {seconds:.0f} s, work in {work}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
