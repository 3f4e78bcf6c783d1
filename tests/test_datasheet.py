# =============================================================================
# test_datasheet.py : datasheet tables from a sign-off report
# =============================================================================
import hashlib
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = "signoff/demo.toml"
DRAWN = "signoff/demo_comp.toml"

SHEET = """Sheet
=====

.. begin generated characteristics (doc/datasheet.py)

.. end generated characteristics

.. begin generated merit (doc/datasheet.py)

.. end generated merit

Tail text.
"""

README = """# Notes

<!-- begin generated drawn (doc/datasheet.py) -->
<!-- end generated drawn -->

<!-- begin generated results (doc/datasheet.py) -->
<!-- end generated results -->

Tail text.
"""


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE / "reports", tmp_path / "reports")
    (tmp_path / "sheet.rst").write_text(SHEET)
    (tmp_path / "readme.md").write_text(README)
    return tmp_path


def results(folder):
    config = datasheet.load_config(CONFIG, CASE)
    return {result.row.name: result for result in datasheet.read_report(folder / "demo", config).results}


def run_tables(work):
    datasheet.tables(work / "reports", "HEAD", datasheet=work / "sheet.rst", readme=work / "readme.md",
                     root=CASE, configs=(CONFIG, DRAWN), readme_config=CONFIG)


def unchanged(work):
    return (work / "sheet.rst").read_text() == SHEET and (work / "readme.md").read_text() == README


# --- Known rows -----------------------------------------------------------------------

def test_known_rows(work):
    rows = results(work / "reports")
    low, load, stretch, model, peak = (rows[name] for name in
                                       ("vout_low", "load_reg", "iq_high", "model_undershoot", "step_peak"))
    assert (low.row.limit, low.worst, low.corner, low.status) == ("at least 1.164", "1.1899 V", "ss_hot", "met")
    assert (load.row.limit, load.worst, load.corner) == ("at most 20", "0.595 mV", "ff_hot, 1.6 V")
    assert (stretch.worst, stretch.status) == ("39.194 uA", "met (stretch)")
    assert (model.worst, model.corner, model.status) == ("not measured", "tt", "pending")
    assert (peak.worst, peak.status) == ("1.2573 V", "missed, pending")
    assert low.netlist == "amplifier extracted"


def test_tables_written_between_markers(work):
    run_tables(work)
    sheet = (work / "sheet.rst").read_text()
    readme = (work / "readme.md").read_text()
    assert "     - at least 1.164 V\n     - 1.1899 V\n     - ss_hot\n     - met\n" in sheet
    assert "from the sign-off report of ``signoff run`` on ``signoff/demo.toml`` (SIGNOFF OPEN)" in " ".join(sheet.split())
    line = next(text for text in readme.split("\n") if text.startswith("| `step_peak`"))
    assert [cell.strip() for cell in line.strip("|").split("|")] == [
        "`step_peak`", "highest output during the rising load step", "at most 1.236 V", "1.2573 V", "ff_hot",
        "missed, pending"]
    assert sheet.endswith("Tail text.\n") and readme.endswith("Tail text.\n")

    run_tables(work)
    assert (work / "readme.md").read_text() == readme


def test_rows_found_in_either_order(work):
    table = work / "reports" / "demo" / "spec" / "table.md"
    lines = table.read_text().split("\n")
    lines[2], lines[3] = lines[3], lines[2]
    table.write_text("\n".join(lines))
    rows = results(work / "reports")
    assert (rows["vout_low"].worst, rows["vout_low"].corner) == ("1.1899 V", "ss_hot")
    assert (rows["load_reg"].worst, rows["load_reg"].corner) == ("0.595 mV", "ff_hot, 1.6 V")


def test_corner_text():
    assert datasheet.corner_text("ss_cold vdd=1.6") == "ss_cold, 1.6 V"
    assert datasheet.corner_text("ff_hot tramp=1u") == "ff_hot, 1 us ramp"
    assert datasheet.corner_text("tt sample 22") == "tt, sample 22"
    assert datasheet.corner_text("tt, 3sigma of 30 samples") == "tt, 3 sigma of 30 samples"


def test_a_count_row_has_no_unit():
    config = datasheet.load_config("signoff/chevlo.toml")
    row = next(row for row in config.rows if row.name == "logic_bench")
    assert (row.limit, row.unit) == ("at most 0", "")


# --- Reports that must fail ------------------------------------------------------------

def test_missing_report_fails(work):
    (work / "reports" / "demo" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        run_tables(work)
    assert unchanged(work)


def test_garbled_report_fails(work):
    path = work / "reports" / "demo" / "report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        run_tables(work)
    assert unchanged(work)


def test_missing_row_fails(work):
    table = work / "reports" / "demo" / "spec" / "table.md"
    table.write_text("\n".join(line for line in table.read_text().split("\n") if "rising load step" not in line))
    with pytest.raises(datasheet.DatasheetError, match="lacks row step_peak"):
        run_tables(work)
    assert unchanged(work)


def test_missing_figure_fails(work):
    path = work / "reports" / "demo" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["spec.load_reg"]
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="no figure spec.load_reg"):
        run_tables(work)


def test_figure_disagreeing_with_table_fails(work):
    path = work / "reports" / "demo" / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.load_reg"] = 1.19
    path.write_text(json.dumps(report))
    with pytest.raises(datasheet.DatasheetError, match="disagrees"):
        run_tables(work)


def test_limit_sense_checked(work):
    table = work / "reports" / "demo" / "spec" / "table.md"
    table.write_text(table.read_text().replace("at least 1.164", "at most 1.164"))
    with pytest.raises(datasheet.DatasheetError, match="vout_low has limit 'at most 1.164 V'"):
        run_tables(work)


def test_report_of_other_configuration_fails(work):
    path = work / "reports" / "demo" / "report.json"
    path.write_text(path.read_text().replace('"name": "demo"', '"name": "other"'))
    with pytest.raises(datasheet.DatasheetError, match="not of demo"):
        run_tables(work)


def test_command_line_exits_nonzero(tmp_path, capsys):
    assert datasheet.main(["tables", "--reports", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
    assert datasheet.main(["drawn", "--reports", str(tmp_path)]) == 1
    assert "report.json: missing" in capsys.readouterr().err


def test_a_row_with_both_bounds_gives_both(tmp_path):
    path = tmp_path / "bounds.toml"
    path.write_text('[[spec]]\nname = "code"\nfigure = "start.code"\nmin = 16\nmax = 16\nabout = "code"\n')
    assert datasheet.load_config("bounds.toml", tmp_path).rows[0].limit == "at least 16, at most 16"
    path.write_text('[[spec]]\nname = "none"\nfigure = "start.none"\nabout = "no bound"\n')
    with pytest.raises(datasheet.DatasheetError, match="row none needs min or max"):
        datasheet.load_config("bounds.toml", tmp_path)


# --- Drawn core ------------------------------------------------------------------------------

DRAWN_READ_ME = "<!-- begin generated drawn (doc/datasheet.py) -->"


def drawn_lines(text):
    block = text.split(DRAWN_READ_ME)[1].split("<!-- end generated drawn -->")[0]
    return [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in block.split("\n") if line.startswith("| `")]


def drawn_report(work, values, worst, where, least, greatest, status="met", verdict="PASS", pending=None):
    """Rewrite the drawn cell's report as a run that gave these values, in the
    files and format of a sign-off run."""
    folder = work / "reports" / "demo_comp"
    about = "droop start to 100 uA sunk from the held gate line, droop of a 100 uA/ns load step into 200.5 pF"
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"boost_delay,{corner},{value},ns,layout\n" for corner, value in values))
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        f"| {about} | at most 20 | {worst} | ns | {where} | {least} | {greatest} | {status} |\n")
    report = json.loads((folder / "report.json").read_text())
    report["verdict"] = verdict
    report["figures"]["spec.boost_delay"] = float(worst)
    item = report["checks"]["spec"]["items"][0]
    item["status"] = "pass" if status == "met" else "fail"
    if pending:
        item["pending"] = pending
    (folder / "report.json").write_text(json.dumps(report, indent=1))


def test_drawn_table_known_answer(work):
    run_tables(work)
    readme = (work / "readme.md").read_text()
    assert drawn_lines(readme) == [[
        "`signoff/demo_comp.toml`",
        "boost_delay: droop start to 100 uA sunk from the held gate line, droop of a 100 uA/ns load step "
        "into 200.5 pF", "at most 20 ns", "a late booster deepens the undershoot",
        "19.76 ns at ss_hot (17.32 ns to 19.76 ns), met; SIGNOFF PASS"]]
    flat = " ".join(readme.split(DRAWN_READ_ME)[1].split())
    assert flat.startswith("The table below is generated by `doc/datasheet.py` from the sign-off report of "
                           "`signoff run` on `signoff/demo_comp.toml` (SIGNOFF PASS), on the circuits of commit ")
    assert "| `vout_low`" in readme and readme.endswith("Tail text.\n")


def test_drawn_table_of_a_missed_pending_row(work):
    drawn_report(work, [("tt", 18.29), ("ss_hot", 20.42)], "20.42", "ss_hot", "18.29", "20.42", status="missed",
                 verdict="OPEN", pending="the booster answers late")
    run_tables(work)
    assert drawn_lines((work / "readme.md").read_text())[0][4] == (
        "20.42 ns at ss_hot (18.29 ns to 20.42 ns), missed, pending; SIGNOFF OPEN")


@pytest.mark.parametrize("values, worst, where, expected", [
    ([("tt", 18.67), ("ss_hot", 19.76)], "19.76", "ss_hot", "19.76 ns at ss_hot (18.67 ns to 19.76 ns)"),
    ([("ss_hot", 19.76), ("tt", 18.67)], "19.76", "ss_hot", "19.76 ns at ss_hot (18.67 ns to 19.76 ns)"),
    ([("tt", 19.76), ("ss_hot", 18.67)], "19.76", "tt", "19.76 ns at tt (18.67 ns to 19.76 ns)"),
    ([("ss_hot", 18.67), ("tt", 19.76)], "19.76", "tt", "19.76 ns at tt (18.67 ns to 19.76 ns)"),
])
def test_drawn_table_gives_the_reports_worst_corner_in_either_order(work, values, worst, where, expected):
    drawn_report(work, values, worst, where, "18.67", "19.76")
    run_tables(work)
    assert drawn_lines((work / "readme.md").read_text())[0][4] == f"{expected}, met; SIGNOFF PASS"


def test_drawn_table_of_one_value_gives_no_spread(work):
    drawn_report(work, [("ss_hot", 19.76)], "19.76", "ss_hot", "19.76", "19.76")
    run_tables(work)
    assert drawn_lines((work / "readme.md").read_text())[0][4] == "19.76 ns at ss_hot, met; SIGNOFF PASS"


def run_drawn(work):
    datasheet.drawn(work / "reports", "HEAD", readme=work / "readme.md", root=CASE, configs=(CONFIG, DRAWN))


def test_drawn_alone_needs_only_the_drawn_reports(work):
    shutil.rmtree(work / "reports" / "demo")
    run_drawn(work)
    readme = (work / "readme.md").read_text()
    assert drawn_lines(readme)[0][0] == "`signoff/demo_comp.toml`"
    assert readme.split("<!-- end generated drawn -->")[1] == README.split("<!-- end generated drawn -->")[1]


@pytest.mark.parametrize("run", [run_tables, run_drawn])
def test_a_missing_drawn_report_fails(work, run):
    (work / "reports" / "demo_comp" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="demo_comp/report.json: missing"):
        run(work)
    assert unchanged(work)


def test_a_garbled_drawn_report_fails(work):
    path = work / "reports" / "demo_comp" / "report.json"
    path.write_text(path.read_text()[:300])
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        run_drawn(work)
    assert unchanged(work)


def test_no_drawn_configuration_fails(work):
    with pytest.raises(datasheet.DatasheetError, match="no configuration of kind analog"):
        datasheet.drawn(work / "reports", "HEAD", readme=work / "readme.md", root=CASE, configs=(CONFIG,))
    with pytest.raises(datasheet.DatasheetError, match="no configuration of kind analog"):
        datasheet.tables(work / "reports", "HEAD", datasheet=work / "sheet.rst", readme=work / "readme.md",
                         root=CASE, configs=(CONFIG,), readme_config=CONFIG)
    assert unchanged(work)


# --- Transient figure of merit ----------------------------------------------------------------

VALUES = CASE / "reports" / "demo" / "spec" / "values.csv"


def demo_run(folder):
    return datasheet.read_report(folder / "demo", datasheet.load_config(CONFIG, CASE))


def write_values(work, lines):
    path = work / "reports" / "demo" / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def merits(work):
    return {merit.corner: merit for merit in datasheet.merit_rows(demo_run(work / "reports"))}


def hand_merit(undershoot_mv, quiescent_ua):
    return 200e-12 * undershoot_mv * 1e-3 * quiescent_ua * 1e-6 / (10e-3 - 50e-6) ** 2


def test_merit_of_a_known_point_is_10_ps(work):
    # 99.5 mV and 49.75 uA against 9.95 mA into 200 pF give exactly 10 ps
    write_values(work, ["undershoot_corners,tt vdd=1.6,99.5,mV,configured", "iq_high,tt,49.75,uA,configured"])
    merit = merits(work)["tt"]
    assert merit.seconds == pytest.approx(10e-12, rel=1e-9)
    text = datasheet.rst_merit(demo_run(work / "reports"), "abc1234")
    assert "   * - tt\n     - 99.5 mV\n     - 49.75 uA\n     - 10 ps\n" in text


def test_merit_of_the_demo_report_takes_each_corners_undershoot_and_the_tt_current(work):
    rows = merits(work)
    for corner, undershoot in (("tt", 146.5), ("ss_cold", 131.93), ("ss_hot", 168.83), ("ff_hot", 155.4)):
        assert rows[corner].seconds == pytest.approx(hand_merit(undershoot, 39.1935), rel=1e-9)
        assert rows[corner].quiescent_corner == "tt"
    assert rows["ss_hot"].seconds * 1e12 == pytest.approx(13.367, abs=1e-3)
    text = datasheet.rst_merit(demo_run(work / "reports"), "abc1234")
    assert "     - 39.1935 uA, from tt\n" in text and "     - 13.4 ps" in text
    flat = " ".join(text.split())
    assert "holds I_q at tt only, so the tt figure stands in for it at ss_cold, ss_hot and ff_hot" in flat
    assert "``signoff/demo.toml`` (SIGNOFF OPEN), on the circuits of commit abc1234" in flat
    assert "transistor circuit with the amplifier extracted from its layout" in flat


def test_merit_uses_each_corners_own_values_in_either_order(work):
    lines = ["undershoot,ss_cold vdd=1.6,120,mV,configured", "undershoot_corners,tt vdd=1.6,140,mV,configured",
             "undershoot_corners,ss_hot vdd=1.6,160,mV,configured", "undershoot_corners,ff_hot vdd=1.6,150,mV,configured",
             "iq_high,tt,40,uA,configured", "iq_high,ss_cold,30,uA,configured",
             "iq_high,ss_hot,50,uA,configured", "iq_high,ff_hot,60,uA,configured"]
    expected = {"tt": hand_merit(140, 40), "ss_cold": hand_merit(120, 30), "ss_hot": hand_merit(160, 50),
                "ff_hot": hand_merit(150, 60)}
    for order in (lines, lines[::-1]):
        write_values(work, order)
        rows = merits(work)
        assert {corner: merit.seconds for corner, merit in rows.items()} == pytest.approx(expected, rel=1e-9)
        assert all(merit.quiescent_corner == merit.corner for merit in rows.values())
    assert "stands in" not in datasheet.rst_merit(demo_run(work / "reports"), "abc1234")


def test_a_corner_missing_its_undershoot_gets_no_merit(work):
    lines = VALUES.read_text().splitlines()
    write_values(work, [line for line in lines[1:] if not line.startswith("undershoot_corners,ff_hot")])
    rows = merits(work)
    assert rows["ff_hot"].seconds is None and rows["tt"].seconds is not None
    text = datasheet.rst_merit(demo_run(work / "reports"), "abc1234")
    assert "   * - ff_hot\n     - not in the report\n     - 39.1935 uA, from tt\n     - none, a figure is missing" in text
    assert " 0 ps" not in text and "has no K" in " ".join(text.split())


def test_a_report_without_the_quiescent_current_gives_no_merit_at_all(work):
    lines = VALUES.read_text().splitlines()
    write_values(work, [line for line in lines[1:] if not line.startswith("iq_high")])
    assert all(merit.seconds is None for merit in merits(work).values())


def test_an_undershoot_at_the_corners_own_input_counts_only_where_that_is_1_6_v(work):
    write_values(work, ["step_peak,ss_hot,1.23,V,configured", "undershoot_corners,ss_hot,160,mV,configured",
                        "undershoot_corners,tt,140,mV,configured", "iq_high,tt,40,uA,configured"])
    rows = merits(work)
    assert rows["ss_hot"].seconds == pytest.approx(hand_merit(160, 40), rel=1e-9)
    assert rows["tt"].seconds is None


def test_a_current_held_at_two_corners_stands_in_for_no_other(work):
    write_values(work, ["undershoot_corners,tt vdd=1.6,140,mV,configured",
                        "undershoot_corners,ff_hot vdd=1.6,150,mV,configured",
                        "iq_high,tt,40,uA,configured", "iq_high,ss_cold,30,uA,configured"])
    rows = merits(work)
    assert rows["tt"].seconds == pytest.approx(hand_merit(140, 40), rel=1e-9)
    assert rows["ff_hot"].seconds is None and rows["ff_hot"].quiescent is None


def test_rows_that_disagree_on_one_undershoot_fail(work):
    write_values(work, ["undershoot,tt vdd=1.6,140,mV,configured", "undershoot_corners,tt vdd=1.6,141,mV,configured",
                        "iq_high,tt,40,uA,configured"])
    with pytest.raises(datasheet.DatasheetError, match="give step.undershoot_mv at tt"):
        merits(work)


@pytest.mark.parametrize("line, message", [
    ("iq_high,tt,39.2x,uA,configured", "has value"),
    ("iq_high,tt,39.2,mA,configured", "in 'mA'"),
    ("iq_high,tt,39.2,uA", "fields"),
    ("no_row,tt,39.2,uA,configured", "lacks"),
])
def test_a_garbled_values_file_fails(work, line, message):
    write_values(work, [line])
    with pytest.raises(datasheet.DatasheetError, match=message):
        demo_run(work / "reports")


def test_a_missing_values_file_fails(work):
    (work / "reports" / "demo" / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv: missing"):
        run_tables(work)
    assert unchanged(work)


def test_merit_table_written_between_its_markers(work):
    run_tables(work)
    sheet = (work / "sheet.rst").read_text()
    merit = sheet.split(".. begin generated merit (doc/datasheet.py)")[1].split(".. end generated merit")[0]
    assert "   * - ss_cold\n     - 131.93 mV\n     - 39.1935 uA, from tt\n     - 10.4 ps\n" in merit
    assert sheet.endswith("Tail text.\n")


# --- Commit of the run --------------------------------------------------------------------

def test_inputs_match_commit():
    digest = hashlib.sha256(datasheet.git("show", "HEAD:./Makefile")).hexdigest()
    run = datasheet.Run(None, "OPEN", "", {"Makefile": digest, "build/layout/x.gds": "0" * 64}, [])
    assert datasheet.check_inputs([run], "HEAD") == datasheet.git("rev-parse", "--short", "HEAD").decode().strip()
    run.inputs["Makefile"] = "0" * 64
    with pytest.raises(datasheet.DatasheetError, match="Makefile"):
        datasheet.check_inputs([run], "HEAD")


# --- Curves ---------------------------------------------------------------------------------

def test_curves_without_runs_fail(tmp_path, capsys):
    before = datasheet.DATASHEET.read_text()
    assert datasheet.main(["figures", "--runs", str(tmp_path)]) == 1
    assert "run make datasheet first" in capsys.readouterr().err
    assert datasheet.DATASHEET.read_text() == before


def test_run_without_figure_refused(tmp_path):
    runs = tmp_path / "step" / "spec" / "step"
    for name in ("tt_vdd_1.6", "ss_cold_vdd_1.6"):
        (runs / name).mkdir(parents=True)
    (tmp_path / "step" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nundershoot,tt vdd=1.6,146.498,mV,schematic\n")
    assert datasheet.run_folder(tmp_path, "step", "tt_vdd_1.6") == runs / "tt_vdd_1.6"
    with pytest.raises(datasheet.DatasheetError, match="gave no figure"):
        datasheet.run_folder(tmp_path, "step", "ss_cold_vdd_1.6")


def test_a_signoff_run_keeps_every_bench_under_one_folder(tmp_path):
    runs = tmp_path / "spec" / "step"
    for name in ("tt_vdd_1.6", "ss_cold_vdd_1.6"):
        (runs / name).mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nundershoot,tt vdd=1.6,146.498,mV,schematic\n")
    assert datasheet.run_folder(tmp_path, "step", "tt_vdd_1.6", signoff=True) == runs / "tt_vdd_1.6"
    with pytest.raises(datasheet.DatasheetError, match="gave no figure"):
        datasheet.run_folder(tmp_path, "step", "ss_cold_vdd_1.6", signoff=True)
    with pytest.raises(datasheet.DatasheetError, match="sign-off run's folder"):
        datasheet.run_folder(tmp_path, "low_step", "tt_vdd_1.6", signoff=True)


def test_the_agreement_table_reads_each_corners_model_log(tmp_path):
    for number, corner in enumerate(datasheet.AGREEMENT_CORNERS):
        log = tmp_path / corner / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = [f"model_undershoot_mv = {120 + number}", f"transistor_undershoot_mv = {130 + number}",
                 f"undershoot_err_pct = {7.5 + number}", "model_step_s = 0.08", "transistor_step_s = 21.4",
                 f"model_release_overshoot_mv = {150 + number}", f"transistor_release_overshoot_mv = {100 + number}",
                 f"release_overshoot_err_pct = {50 - number}"]
        log.write_text("a line that is no figure\n" + "\n".join(lines) + "\n")
    table = datasheet.rst_agreement(tmp_path, "abc1234")
    assert "commit abc1234" in table
    assert "   * - ss_hot\n     - 1.6 V, 105 C\n     - 122.0 mV\n     - 132.0 mV\n     - 9.5 %" in table
    assert "     - 152.0 mV\n     - 102.0 mV\n     - 48.0 %\n     - 0.08 s / 21.4 s" in table

    ss_cold = tmp_path / "ss_cold" / "spec" / "model" / "ss_cold" / "command.log"
    whole = ss_cold.read_text()
    ss_cold.write_text(whole.replace("release_overshoot_err_pct", "release_error"))
    with pytest.raises(datasheet.DatasheetError, match="no release_overshoot_err_pct"):
        datasheet.rst_agreement(tmp_path, "abc1234")
    ss_cold.write_text(whole)
    (tmp_path / "ff_hot" / "spec" / "model" / "ff_hot" / "command.log").write_text("model_undershoot_mv = 1\n")
    with pytest.raises(datasheet.DatasheetError, match="no transistor_undershoot_mv"):
        datasheet.rst_agreement(tmp_path, "abc1234")
    (tmp_path / "ff_hot" / "spec" / "model" / "ff_hot" / "command.log").write_text(
        "model bench: booster_low_2: not converged in 1000 evaluations (The maximum number of function "
        "evaluations is exceeded.)\n")
    table = datasheet.rst_agreement(tmp_path, "abc1234")
    assert ("   * - ff_hot\n     - 1.95 V, 105 C\n" + "     - no figure\n" * 6
            + "     - refused: booster_low_2 not converged in 1000 evaluations") in table
    (tmp_path / "ff_hot" / "spec" / "model" / "ff_hot" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="make model-agreement"):
        datasheet.rst_agreement(tmp_path, "abc1234")


# --- Top cell pin map ----------------------------------------------------------------

def pin_layout(pins):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("chevlo")
    for name, layer, x0, width in pins:
        box = db.Box(x0, 0, x0 + width, 1000)
        cell.shapes(layout.layer(layer, 16)).insert(box)
        if name:
            cell.shapes(layout.layer(layer, 5)).insert(db.Text(name, db.Trans(x0 + width // 2, 500)))
    return layout, cell


def test_top_pins_left_to_right_with_metal_and_width():
    layout, cell = pin_layout([("VOUT", 71, 300000, 6000), ("VREF", 71, 20000, 400), ("READY", 70, 90000, 400)])
    found = datasheet.top_pins(layout, cell)
    assert [(name, metal) for name, metal, _ in found] == [("VREF", "met4"), ("READY", "met3"), ("VOUT", "met4")]
    assert found[2][2].center().x == pytest.approx(303.0)
    assert found[2][2].width() == pytest.approx(6.0)


def test_top_pin_without_its_label_fails():
    layout, cell = pin_layout([("VREF", 71, 20000, 400), (None, 71, 90000, 400)])
    with pytest.raises(datasheet.DatasheetError, match="holds labels"):
        datasheet.top_pins(layout, cell)


def test_top_cell_without_pins_fails():
    layout, cell = pin_layout([])
    with pytest.raises(datasheet.DatasheetError, match="no pins"):
        datasheet.top_pins(layout, cell)
