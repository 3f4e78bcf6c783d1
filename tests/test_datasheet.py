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

SHEET = """Sheet
=====

.. begin generated characteristics (doc/datasheet.py)

.. end generated characteristics

Tail text.
"""

README = """# Notes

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
                     root=CASE, configs=(CONFIG,), readme_config=CONFIG)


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
