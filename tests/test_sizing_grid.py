# ============================================================================
# test_sizing_grid.py : size grid and kit model bins
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from sizing.grid import BinError, Bins, below, kit_models, read_bins, snap, snap_up
from sizing.problem import ProblemError, load

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
LVT = "sky130_fd_pr__pfet_01v8_lvt"


# --- Grid --------------------------------------------------------------------

def test_sizes_snap_to_the_five_nanometre_grid():
    assert snap(1.2372) == 1.235
    assert snap(1.2376) == 1.24
    assert snap(52.5349) == 52.535
    assert snap(7.0, 1) == 7.0


def test_grid_edges():
    assert snap_up(0.15) == 0.15
    assert snap_up(0.151) == 0.155
    assert below(20.2) == 20.195
    assert below(1.0) == 0.995


# --- Bins from a small card set ----------------------------------------------

@pytest.fixture
def small():
    return Bins(read_bins(CASES / "models_small.spice", devices=(LVT,)))


def test_the_cards_are_read_in_micrometres(small):
    cards = small.cards(LVT)
    assert [(c.name, c.lmin, c.lmax, c.wmin, c.wmax) for c in cards] == [
        ("plowvt_model.1", 0.35, 1.0, 1.0, 10.0), ("plowvt_model.2", 1.0, 4.0, 0.42, 1.0)]


def test_a_bin_holds_its_lower_edge_but_not_its_upper(small):
    assert small.covering(LVT, 0.35, 1.0).name == "plowvt_model.1"
    assert small.covering(LVT, 1.0, 0.5).name == "plowvt_model.2"
    assert small.covering(LVT, 1.0, 5.0) is None
    assert small.covering(LVT, 0.5, 10.0) is None


def test_the_finger_width_picks_the_bin(small):
    assert small.covering(LVT, 2.0, 3.0, fingers=4).name == "plowvt_model.2"
    assert small.covering(LVT, 2.0, 3.0, fingers=1) is None


def test_a_point_outside_every_bin_moves_to_the_nearest(small):
    assert small.nearest(LVT, 0.3, 5.0) == (0.35, 5.0)
    assert small.nearest(LVT, 2.0, 5.0) == (0.995, 5.0)
    assert small.nearest(LVT, 2.0, 5.0, movable=("w",)) == (2.0, 0.995)
    assert small.nearest(LVT, 0.5, 2.0) == (0.5, 2.0)


def test_no_reachable_bin_fails(small):
    with pytest.raises(BinError, match="no bin can be reached by moving W"):
        small.nearest(LVT, 5.0, 2.0, movable=("w",))


def test_a_range_wholly_outside_the_bins_fails(small):
    with pytest.raises(BinError, match="factor lin_l: range 0.15 to 0.3 um lies outside every bin"):
        small.check_range(LVT, "l", 0.15, 0.3, label="factor lin_l")
    small.check_range(LVT, "l", 0.15, 0.4)


def test_a_file_without_the_device_fails(tmp_path):
    empty = tmp_path / "models.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(BinError, match="no binned model of sky130_fd_pr__pfet_01v8_lvt"):
        read_bins(empty, devices=(LVT,))
    with pytest.raises(BinError, match="no model file"):
        read_bins(tmp_path / "missing.spice")


# --- Bins of the kit ---------------------------------------------------------

def test_the_kit_bins():
    bins = Bins.from_kit()
    assert len(bins.cards("sky130_fd_pr__pfet_01v8")) == 48
    assert len(bins.cards("sky130_fd_pr__nfet_01v8")) == 48
    assert len(bins.cards(LVT)) == 42
    assert bins.span("sky130_fd_pr__pfet_01v8", "l") == (0.15, 20.2)
    assert bins.span("sky130_fd_pr__nfet_01v8", "w") == (0.42, 1010.0)
    assert bins.span(LVT, "l") == (0.35, 20.2)

    # As ngspice picks them in its HSPICE-compatible mode
    nfet = "sky130_fd_pr__nfet_01v8"
    assert bins.covering(nfet, 0.15, 0.42).name == "nshort_model.48"
    assert bins.covering(nfet, 0.5, 0.84, fingers=2).name == "nshort_model.45"
    assert bins.covering(nfet, 0.5, 0.83, fingers=2) is None
    assert bins.covering(nfet, 20.2, 1.0) is None
    assert bins.covering(nfet, 20.195, 1.0).name == "nshort_model.25"


def test_a_missing_kit_fails():
    with pytest.raises(BinError, match="no model file"):
        Bins.from_kit("/opt/pdk/nokit")
    assert kit_models("/opt/pdk/nokit").name == "models_fet.spice"


# --- Trial points of a problem -----------------------------------------------

def amp_problem(tmp_path, low, high, parameter="l", extra=""):
    text = f"""
cells = ["{CASES / 'amp_cell.sp'}"]
[[factor]]
name      = "input_{parameter}"
file      = "{CASES / 'amp_cell.sp'}"
subckt    = "test_amp"
instance  = "xin1"
parameter = "{parameter}"
low       = {low}
high      = {high}
ties      = ["xin2"]
{extra}
[[bench]]
name    = "div"
deck    = "{CASES / 'divider_bench.sp'}"
figures = ["idiv_ua"]
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
[limits]
idiv_ua = {{ min = 3.9 }}
"""
    path = tmp_path / "amp.toml"
    path.write_text(text)
    return load(path)


def test_a_factor_range_is_cut_to_the_bins(tmp_path):
    problem = amp_problem(tmp_path, 0.2, 30.0)
    assert (problem.factors[0].low, problem.factors[0].high) == (0.35, 20.195)
    assert problem.place(np.array([0.5012])) == pytest.approx([0.5])


def test_a_trial_point_outside_the_bins_moves_inside(tmp_path):
    problem = amp_problem(tmp_path, 0.5, 2.0)
    problem.factors[0].low = 0.2
    assert problem.place(np.array([0.2])) == pytest.approx([0.35])


def test_a_width_with_fingers_snaps_every_finger(tmp_path):
    problem = amp_problem(tmp_path, 10.0, 40.0, parameter="w")
    assert problem.place(np.array([21.013])) == pytest.approx([21.02])


def test_a_factor_range_outside_the_bins_fails(tmp_path):
    with pytest.raises(ProblemError, match="factor input_l: range 0.15 to 0.3 um lies outside every bin "
                                           "of sky130_fd_pr__pfet_01v8_lvt"):
        amp_problem(tmp_path, 0.15, 0.3)
