# ============================================================================
# test_sizing_spice.py : corner header, deck and ngspice log checks
# ============================================================================

import os
import stat
from pathlib import Path

import numpy as np
import pytest

from sizing.problem import load
from sizing.spice import (Corner, Ngspice, SimulationError, check_bench, compose_deck,
                          corner_header, parse_log)

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"

GOOD = """
Note: Compatibility modes selected: hs a

Circuit: divider current testbench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
idiv_ua = 3.9578784449e+00
fb_ratio = 5.0000000000e-01
Note: Simulation executed from .control section
"""


def log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# --- Logs --------------------------------------------------------------------

def test_a_clean_log_gives_its_figures(tmp_path):
    figures = parse_log(log(tmp_path, GOOD), ["idiv_ua", "fb_ratio"])
    assert figures == {"idiv_ua": pytest.approx(3.9578784449), "fb_ratio": 0.5}


def test_quit_is_a_normal_end_and_measures_keep_their_first_value(tmp_path):
    text = GOOD.replace("Note: Simulation executed from .control section\n",
                        "tdelay_ns           =  1.25e+00 targ=  2.5e-09 trig=  1.25e-09\nngspice-45 done\n")
    figures = parse_log(log(tmp_path, text), ["tdelay_ns", "idiv_ua"])
    assert figures["tdelay_ns"] == 1.25


def test_the_same_value_printed_twice_is_accepted(tmp_path):
    text = GOOD.replace("fb_ratio = 5.0", "idiv_ua = 3.9578784449e+00\nfb_ratio = 5.0")
    assert parse_log(log(tmp_path, text), ["idiv_ua"])["idiv_ua"] == pytest.approx(3.9578784449)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="no log at"):
        parse_log(tmp_path / "run.log", ["idiv_ua"])


def test_a_truncated_log_fails(tmp_path):
    text = GOOD.split("fb_ratio")[0]
    with pytest.raises(SimulationError, match="ends without ngspice's normal end"):
        parse_log(log(tmp_path, text), ["idiv_ua"])


def test_an_empty_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="ends without ngspice's normal end"):
        parse_log(log(tmp_path, ""), ["idiv_ua"])


@pytest.mark.parametrize("line", [
    "Error on line 10044 or its substitute:",
    " Reference value :  0.00000e+00Error: no such vector as v(nope).",
    " meas tran tdelay trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1 failed!",
    "Error: Transient op failed, timestep too small",
    "could not find a valid modelname",
])
def test_an_error_line_fails(tmp_path, line):
    text = GOOD.replace("No. of Data Rows : 1\n", f"No. of Data Rows : 1\n{line}\n")
    with pytest.raises(SimulationError, match="ngspice error at line"):
        parse_log(log(tmp_path, text), ["idiv_ua"])


@pytest.mark.parametrize("value", ["nan", "1.2.3", "--", "inf", "1_0", "4.0 4.1"])
def test_a_value_that_is_not_one_number_fails(tmp_path, value):
    text = GOOD.replace("3.9578784449e+00", value)
    with pytest.raises(SimulationError, match=f"figure idiv_ua at line 8 is '{value}', not one number"
                       if value != "inf" else "figure idiv_ua at line 8 is"):
        parse_log(log(tmp_path, text), ["idiv_ua"])


def test_a_figure_printed_twice_with_different_values_fails(tmp_path):
    text = GOOD.replace("fb_ratio = 5.0", "idiv_ua = 4.1\nfb_ratio = 5.0")
    with pytest.raises(SimulationError, match="idiv_ua printed twice with different values \\(3.95788 and 4.1\\)"):
        parse_log(log(tmp_path, text), ["idiv_ua"])


def test_a_missing_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="figure iq_ua missing from the log"):
        parse_log(log(tmp_path, GOOD), ["idiv_ua", "iq_ua"])


def test_a_non_zero_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice exited with status 1"):
        parse_log(log(tmp_path, GOOD), ["idiv_ua"], returncode=1)


def test_a_figure_named_like_an_error_is_not_an_error(tmp_path):
    text = GOOD.replace("fb_ratio = 5.0", "error_mv = 2.5\nfb_ratio = 5.0")
    assert parse_log(log(tmp_path, text), ["error_mv"]) == {"error_mv": 2.5}


# --- Header and deck ---------------------------------------------------------

def test_the_corner_header_matches_the_kit_layout():
    header = corner_header(Corner("ss_cold", "ss", 1.6, -40.0, "high", "high"), KIT)
    lines = header.splitlines()
    assert f".include {KIT}/libs.tech/combined/continuous/parameters_fet_ss.spice" in lines
    assert f".include {KIT}/libs.tech/combined/continuous/parameters_res_high.spice" in lines
    assert f".include {KIT}/libs.tech/combined/corners/ss/specialized_cells.spice" in lines
    assert f".include {KIT}/libs.tech/combined/rescap/res_high__cap_high__lin.spice" in lines
    assert lines[-3:] == [".option seed=1", ".temp -40", ".param vdd=1.6"]
    assert ".param MC_MM_SWITCH=0" in lines


def test_the_typical_header_uses_the_nominal_passives():
    header = corner_header(Corner("tt", "tt", 1.8, 27.0), KIT)
    assert "parameters_res_nom.spice" in header
    assert "rescap/res_typical__cap_typical.spice" in header


def test_a_missing_kit_or_corner_fails():
    with pytest.raises(SimulationError, match="no kit at /opt/pdk/nokit"):
        corner_header(Corner("tt", "tt", 1.8, 27.0), "/opt/pdk/nokit")
    with pytest.raises(SimulationError, match="the kit has no .*parameters_fet_xx.spice"):
        corner_header(Corner("odd", "xx", 1.8, 27.0), KIT)
    with pytest.raises(SimulationError, match="res level 'mid' is not typical, high or low"):
        corner_header(Corner("odd", "tt", 1.8, 27.0, res="mid"), KIT)
    with pytest.raises(SimulationError, match="the kit has no .*res_typical__cap_high.spice"):
        corner_header(Corner("odd", "tt", 1.8, 27.0, cap="high"), KIT)


def test_the_deck_is_title_header_cells_and_bench():
    bench = "My bench\nvout vout 0 1.2\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    deck = compose_deck(bench, "* corner\n.temp 27\n", [Path("/tmp/a.sp"), Path("/tmp/b.sp")])
    assert deck.splitlines() == ["My bench", "* corner", ".temp 27", ".include /tmp/a.sp",
                                 ".include /tmp/b.sp", "vout vout 0 1.2", ".control",
                                 "set num_threads=1", "op", ".endc", ".end"]


def test_bench_includes_are_made_absolute_and_sized_cells_replaced(tmp_path):
    bench = ("My bench\n.include ../ip/chevlo.sp\n.include '../ip/chevlo_div.sp'\n"
             ".lib /opt/kit/models.lib tt\n.end\n")
    folder = tmp_path / "benches"
    copy = tmp_path / "work" / "chevlo_div.sp"
    deck = compose_deck(bench, "* corner\n", [copy], folder,
                        {tmp_path / "ip" / "chevlo_div.sp": copy}).splitlines()
    assert deck[2] == f".include {copy}"
    assert deck[3] == f".include {tmp_path / 'ip' / 'chevlo.sp'}"
    assert deck[4] == "* .include '../ip/chevlo_div.sp' (sized copy included above)"
    assert deck[5] == ".lib /opt/kit/models.lib tt"


def test_a_bench_must_run_one_thread():
    check_bench("t\n.control\nset num_threads=1\nop\n.endc\n", "bench")
    with pytest.raises(SimulationError, match="bench's .control must set num_threads=1"):
        check_bench("t\n.control\nop\n.endc\n", "bench")
    with pytest.raises(SimulationError, match="no .control section"):
        check_bench("t\nvout vout 0 1\n.end\n", "bench")


# --- Runner with a stand-in program ------------------------------------------

def stand_in(tmp_path, body):
    program = tmp_path / "fake_ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program)


def test_each_point_runs_every_corner(tmp_path):
    problem = load(CASES / "divider.toml")
    program = stand_in(tmp_path, 'grep -q "l=45" cells/divider_cell.sp && v=4.5 || v=3.0\n'
                                 'echo "idiv_ua = $v"\necho "fb_ratio = 0.5"\n'
                                 'echo "Note: Simulation executed from .control section"\n')
    runner = Ngspice(problem, tmp_path / "scratch", workers=2, program=program)
    results = runner.evaluate([np.array([45.0]), np.array([50.0])])
    assert [sorted(r) for r in results] == [["ff_hot", "ss_cold", "tt"]] * 2
    assert results[0]["tt"]["idiv_ua"] == 4.5 and results[1]["ss_cold"]["idiv_ua"] == 3.0
    assert runner.runs == 6
    assert sorted(p.name for p in (tmp_path / "scratch").iterdir()) == ["worker_0", "worker_1"]
    init = (tmp_path / "scratch" / "worker_0" / ".spiceinit").read_text()
    assert "set num_threads=1" in init and "set ngbehavior=hsa" in init


def test_a_failed_run_is_kept_and_named(tmp_path):
    problem = load(CASES / "divider.toml")
    program = stand_in(tmp_path, 'echo "idiv_ua = 4.0"\nexit 3\n')
    runner = Ngspice(problem, tmp_path / "scratch", workers=1, program=program)
    with pytest.raises(SimulationError, match="point 0, corner tt, bench div: .*exited with status 3"):
        runner.evaluate([np.array([45.0])])
    assert (tmp_path / "scratch" / "failed" / "p000_tt_div" / "run.log").is_file()


def test_a_kept_run_includes_its_own_cell_copies(tmp_path):
    problem = load(CASES / "divider.toml")
    program = stand_in(tmp_path, 'exit 3\n')
    runner = Ngspice(problem, tmp_path / "scratch", workers=1, program=program)
    with pytest.raises(SimulationError):
        runner.evaluate([np.array([45.0])])
    kept = tmp_path / "scratch" / "failed" / "p000_tt_div"
    includes = [line.split(None, 1)[1] for line in (kept / "run.sp").read_text().splitlines()
                if line.startswith(".include") and "divider_cell" in line]
    assert includes == ["cells/divider_cell.sp"]
    assert "l=45" in (kept / includes[0]).read_text()


def test_a_hung_run_meets_the_wall_clock_guard(tmp_path):
    problem = load(CASES / "divider.toml")
    problem.benches[0].wall_limit = 0.5
    runner = Ngspice(problem, tmp_path / "scratch", workers=1, program=stand_in(tmp_path, "sleep 5\n"))
    with pytest.raises(SimulationError, match="point 0, corner tt, bench div: .*no end after 0.5 s of wall clock"):
        runner.evaluate([np.array([45.0])])
    assert (tmp_path / "scratch" / "failed" / "p000_tt_div" / "run.log").is_file()


def test_a_busy_run_meets_the_cpu_limit(tmp_path):
    problem = load(CASES / "divider.toml")
    problem.benches[0].cpu_limit = 1
    runner = Ngspice(problem, tmp_path / "scratch", workers=1,
                     program=stand_in(tmp_path, "while :; do :; done\n"))
    with pytest.raises(SimulationError, match="killed by signal .*CPU limit"):
        runner.evaluate([np.array([45.0])])


# --- Post scripts --------------------------------------------------------------

def post_script(tmp_path, body):
    script = tmp_path / "post.py"
    script.write_text(body)
    return str(script)


def test_a_post_script_gives_its_figures(tmp_path):
    problem = load(CASES / "divider.toml")
    problem.benches[0].post = post_script(tmp_path, 'print("idiv_ua = 4.25")\nprint("fb_ratio = 0.5")\n')
    program = stand_in(tmp_path, 'echo "Note: Simulation executed from .control section"\n')
    runner = Ngspice(problem, tmp_path / "scratch", workers=1, program=program)
    results = runner.evaluate([np.array([45.0])])
    assert results[0]["ss_cold"] == {"idiv_ua": 4.25, "fb_ratio": 0.5}


def test_a_failing_post_script_fails_the_run(tmp_path):
    problem = load(CASES / "divider.toml")
    problem.benches[0].post = post_script(tmp_path, 'import sys\nprint("no data")\nsys.exit(1)\n')
    program = stand_in(tmp_path, 'echo "Note: Simulation executed from .control section"\n')
    runner = Ngspice(problem, tmp_path / "scratch", workers=1, program=program)
    with pytest.raises(SimulationError, match="post script exited with status 1: no data"):
        runner.evaluate([np.array([45.0])])


def test_a_hung_post_script_meets_the_wall_clock_guard(tmp_path):
    problem = load(CASES / "divider.toml")
    problem.benches[0].wall_limit = 0.5
    problem.benches[0].post = post_script(tmp_path, "import time\ntime.sleep(5)\n")
    program = stand_in(tmp_path, 'echo "Note: Simulation executed from .control section"\n')
    runner = Ngspice(problem, tmp_path / "scratch", workers=1, program=program)
    with pytest.raises(SimulationError, match="point 0, corner tt, bench div: .*post script had no end after 0.5 s"):
        runner.evaluate([np.array([45.0])])
    assert (tmp_path / "scratch" / "failed" / "p000_tt_div" / "post.log").is_file()


def test_a_post_script_after_a_broken_log_is_not_read(tmp_path):
    problem = load(CASES / "divider.toml")
    problem.benches[0].post = post_script(tmp_path, 'print("idiv_ua = 4.25")\nprint("fb_ratio = 0.5")\n')
    runner = Ngspice(problem, tmp_path / "scratch", workers=1, program=stand_in(tmp_path, 'echo "Error: no such vector"\n'))
    with pytest.raises(SimulationError, match="ngspice error"):
        runner.evaluate([np.array([45.0])])
