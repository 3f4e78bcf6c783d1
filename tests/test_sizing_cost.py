# ============================================================================
# test_sizing_cost.py : worst-case cost against hand-computed values
# ============================================================================

import math

import numpy as np
import pytest

from sizing.cost import CostError, Limit, Secondary, cost, softplus, worst_shortfall

LIMITS = [Limit("gain_db", "min", 40.0), Limit("iq_ua", "max", 30.0)]


def figures(order, swap=False):
    table = {"tt": {"gain_db": 38.0, "iq_ua": 27.0}, "ss": {"gain_db": 35.0, "iq_ua": 33.0}}
    if swap:
        table = {"tt": table["ss"], "ss": table["tt"]}
    return {corner: table[corner] for corner in order}


# --- Hand-computed cost ------------------------------------------------------

def test_two_figures_at_two_corners():
    # gain: (40 - 35) / 40 = 0.125 at ss; iq: (33 - 30) / 30 = 0.1 at ss
    assert cost(figures(["tt", "ss"]), LIMITS, p=2, width=0.0) == pytest.approx(0.125 ** 2 + 0.1 ** 2)
    assert cost(figures(["tt", "ss"]), LIMITS, p=8, width=0.0) == pytest.approx(0.125 ** 8 + 0.1 ** 8)


@pytest.mark.parametrize("order", [["tt", "ss"], ["ss", "tt"]])
@pytest.mark.parametrize("swap", [False, True])
def test_the_worst_corner_is_taken_in_either_order(order, swap):
    table = figures(order, swap)
    assert worst_shortfall(LIMITS[0], table) == pytest.approx(0.125)
    assert worst_shortfall(LIMITS[1], table) == pytest.approx(0.1)
    assert cost(table, LIMITS, p=2, width=0.0) == pytest.approx(0.025625)


def test_a_met_limit_costs_nothing_without_smoothing():
    table = {"tt": {"gain_db": 45.0, "iq_ua": 20.0}}
    assert cost(table, LIMITS, p=8, width=0.0) == 0.0


def test_the_shortfall_is_normalised_by_the_limit():
    assert Limit("v", "min", -2.0).shortfall(-3.0) == pytest.approx(0.5)
    assert Limit("v", "max", -2.0).shortfall(-1.0) == pytest.approx(0.5)
    assert Limit("v", "max", 0.0, scale=0.5).shortfall(0.25) == pytest.approx(0.5)


def test_limits_at_named_corners_only():
    limit = Limit("gain_db", "min", 40.0, corners=("tt",))
    assert worst_shortfall(limit, figures(["ss", "tt"])) == pytest.approx(0.05)


def test_secondary_objective_takes_the_worst_corner():
    secondary = Secondary("iq_ua", weight=1e-3, scale=30.0)
    base = cost(figures(["tt", "ss"]), LIMITS, p=2, width=0.0)
    total = cost(figures(["tt", "ss"]), LIMITS, p=2, width=0.0, secondary=secondary)
    assert total - base == pytest.approx(1e-3 * 33.0 / 30.0)


# --- Softplus ----------------------------------------------------------------

def test_softplus_is_close_to_the_hinge_away_from_zero():
    shortfall = np.array([-0.5, -0.2, 0.2, 0.5, 1.0])
    assert softplus(shortfall, 0.01) == pytest.approx(np.maximum(0.0, shortfall), abs=1e-8)
    assert float(softplus(0.0, 0.01)) == pytest.approx(0.01 * math.log(2.0))


def test_softplus_is_smooth_and_rising():
    shortfall = np.linspace(-0.05, 0.05, 101)
    values = softplus(shortfall, 0.01)
    assert np.all(np.diff(values) > 0.0)
    assert np.all(np.diff(values, 2) > 0.0)


def test_smoothing_changes_the_cost_by_little():
    exact = cost(figures(["tt", "ss"]), LIMITS, p=8, width=0.0)
    smooth = cost(figures(["tt", "ss"]), LIMITS, p=8, width=0.001)
    assert smooth == pytest.approx(exact, rel=1e-6)


# --- Faults ------------------------------------------------------------------

def test_a_missing_figure_fails():
    table = {"tt": {"gain_db": 45.0}}
    with pytest.raises(CostError, match="figure iq_ua missing at corner tt"):
        cost(table, LIMITS)


def test_a_zero_limit_needs_a_scale():
    with pytest.raises(CostError, match="cannot be normalised"):
        Limit("offset_mv", "max", 0.0)


def test_an_unknown_limit_kind_fails():
    with pytest.raises(CostError, match="use min or max"):
        Limit("gain_db", "least", 40.0)
