# ============================================================================
# test_sizing_compare.py : Nelder-Mead driver and the comparison run
# ============================================================================

import csv
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sizing.compare import CompareError, Ledger, compare, nelder_mead, worst_case
from sizing.cost import Limit, softplus
from sizing.problem import Bench, Factor, Problem, Target
from sizing.spice import Corner

ROOT = Path(__file__).resolve().parents[1]

RANGES = {"a": (1.0, 5.0), "b": (10.0, 30.0), "c": (0.5, 2.5)}
LOW = np.array([r[0] for r in RANGES.values()])
HIGH = np.array([r[1] for r in RANGES.values()])
SCALE = np.array([1.0, 5.0, 0.5])
OPTIMUM = np.array([2.2, 24.5, 1.1])

# delay at the optimum is 2.1 ns hot against a 1 ns maximum
LEAST = float(softplus(1.1, 0.01)) ** 8


def quadratic_problem(grid=0.005, **settings):
    factors = [Factor(name, "l", low, high, grid, [Target("none.sp", "cell", f"x{name}")])
               for name, (low, high) in RANGES.items()]
    corners = [Corner("cold", "tt", 1.8, -40.0), Corner("hot", "tt", 1.8, 105.0)]
    bench = Bench("bowl", "none.sp", ["delay_ns"], None, 60, 60.0)
    return Problem(name="quadratic", source=Path("quadratic.toml").resolve(), root=Path(".").resolve(),
                   kit=Path("nokit"), factors=factors, cells=[], benches=[bench], corners=corners,
                   limits=[Limit("delay_ns", "max", 1.0)], secondary=None, **settings)


class Quadratic:
    """delay = 2 + sum(((x - optimum) / scale)^2), 0.1 ns worse when hot."""

    def __init__(self, problem=None, scratch=None, workers=1, optimum=OPTIMUM):
        self.optimum = np.asarray(optimum, dtype=float)
        self.points = 0
        self.workers = workers

    def evaluate(self, points):
        results = []
        for point in points:
            self.points += 1
            distance = float(np.sum(((np.asarray(point) - self.optimum) / SCALE) ** 2))
            results.append({"cold": {"delay_ns": 2.0 + distance}, "hot": {"delay_ns": 2.1 + distance}})
        return results


def counted(problem):
    """Count the calls of the cost through problem.place, which each call makes once."""
    calls = {"n": 0}
    place = problem.place

    def counting(raw):
        calls["n"] += 1
        return place(raw)

    problem.place = counting
    return calls


# --- Known minimum -----------------------------------------------------------

def test_the_minimum_of_a_shifted_quadratic_is_found():
    problem = quadratic_problem(grid=1e-6)
    simulator = Quadratic()
    calls = counted(problem)
    search = nelder_mead(problem, simulator)
    assert search.reason == "converged"
    assert np.all(np.abs(search.sizes - OPTIMUM) <= 0.001 * (HIGH - LOW)), search.sizes
    assert search.cost == pytest.approx(LEAST, abs=1e-4)

    # On a fine grid no point repeats, so every evaluation is a simulation.
    # The start is placed once more, before the search.
    assert search.simulations == simulator.points == search.evaluations == 76
    assert calls["n"] == search.evaluations + 1


def test_a_repeated_grid_point_is_evaluated_without_a_simulation():
    problem = quadratic_problem(grid=0.25)
    simulator = Quadratic()
    calls = counted(problem)
    search = nelder_mead(problem, simulator)
    assert search.simulations == simulator.points
    assert search.evaluations == calls["n"] - 1
    assert search.evaluations > search.simulations
    assert np.all(np.abs(search.sizes - OPTIMUM) <= 0.25 / 2 + 1e-9)


def test_the_first_simplex_is_the_start_and_one_step_along_each_factor():
    problem = quadratic_problem()
    ledger = Ledger(problem, Quadratic())
    nelder_mead(problem, ledger, budget=4)
    first = np.array([point.sizes for point in ledger.points])
    start = (LOW + HIGH) / 2
    half = (HIGH - LOW) / 2
    assert np.allclose(first, [start, start + [half[0], 0, 0], start + [0, half[1], 0],
                               start + [0, 0, half[2]]])


def test_a_start_at_the_top_of_a_range_steps_down():
    problem = quadratic_problem()
    ledger = Ledger(problem, Quadratic())
    start = np.array([5.0, 20.0, 1.5])
    nelder_mead(problem, ledger, start=start, step=[1.0, 2.0, 0.5], budget=2)
    assert np.allclose(ledger.points[1].sizes, [4.0, 20.0, 1.5])


# --- Stops ---------------------------------------------------------------------

@pytest.mark.parametrize("budget", [1, 4, 17, 30])
def test_the_budget_is_never_exceeded(budget):
    problem = quadratic_problem()
    simulator = Quadratic()
    search = nelder_mead(problem, simulator, budget=budget)
    assert search.reason == "budget"
    assert simulator.points == search.simulations == budget


def test_a_target_cost_stops_the_search_at_the_first_point_below_it():
    problem = quadratic_problem()
    whole = nelder_mead(problem, Quadratic())
    target = LEAST * 1.05
    ledger = Ledger(problem, Quadratic())
    search = nelder_mead(problem, ledger, target=target)
    assert search.reason == "target"
    assert search.simulations < whole.simulations
    costs = [point.cost for point in ledger.points]
    assert costs[-1] <= target and all(cost > target for cost in costs[:-1])
    assert search.cost == costs[-1]


def test_a_failing_simulation_is_raised():
    class Broken(Quadratic):
        def evaluate(self, points):
            if self.points >= 6:
                raise RuntimeError("simulator gave up")
            return super().evaluate(points)

    with pytest.raises(RuntimeError, match="gave up"):
        nelder_mead(quadratic_problem(), Broken())


# --- Malformed problems ------------------------------------------------------

def test_a_problem_without_factors_is_refused():
    problem = quadratic_problem()
    problem.factors = []
    with pytest.raises(CompareError, match="no factors"):
        nelder_mead(problem, Quadratic())
    with pytest.raises(CompareError, match="no factors"):
        compare(problem, Path("unused"), Path("unused"), simulator=Quadratic)


@pytest.mark.parametrize("settings, message", [
    ({"start": [2.0, 20.0]}, "start gives 2 values for 3 factors"),
    ({"step": [1.0, 1.0, 1.0, 1.0]}, "step gives 4 values for 3 factors"),
    ({"step": [1.0, 0.0, 1.0]}, "every step must be positive"),
    ({"start": [2.0, 40.0, 1.0]}, "outside the factor ranges"),
    ({"start": [2.0, float("nan"), 1.0]}, "not finite"),
    ({"budget": 0}, "budget of 0"),
])
def test_a_malformed_search_is_refused(settings, message):
    simulator = Quadratic()
    with pytest.raises(CompareError, match=message):
        nelder_mead(quadratic_problem(), simulator, **settings)
    assert simulator.points == 0


def test_a_response_surface_run_that_may_pass_the_budget_is_refused(tmp_path):
    problem = quadratic_problem(max_batches=7)
    assert worst_case(problem) == 7 * (8 + 3 + 4) + 1
    with pytest.raises(CompareError, match="may take 106 simulations"):
        compare(problem, tmp_path, tmp_path, simulator=Quadratic)
    assert not list(tmp_path.iterdir())


def sizing(*arguments):
    return subprocess.run([sys.executable, "-m", "sizing", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_the_command_refuses_a_problem_without_factors(tmp_path):
    problem = tmp_path / "empty.toml"
    problem.write_text('name = "empty"\n')
    result = sizing("compare", problem, "--dry-run", "--scratch", tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip() == "sizing: empty.toml: no [[factor]]"


def test_the_command_refuses_a_factor_without_its_instance(tmp_path):
    text = (ROOT / "sizing" / "booster.toml").read_text()
    text = text.replace('instance  = "xd5"\n', "", 1)
    problem = tmp_path / "broken.toml"
    problem.write_text(text.replace('root          = ".."', f'root          = "{ROOT}"'))
    result = sizing("compare", problem, "--dry-run", "--scratch", tmp_path)
    assert result.returncode == 1
    assert result.stderr.strip() == "sizing: factor out_down_m: missing key instance"


# --- Comparison run ----------------------------------------------------------

def test_both_methods_are_recorded_from_the_same_start(tmp_path):
    problem = quadratic_problem(max_batches=3)
    made = []

    def simulator(problem, scratch, workers):
        made.append((Path(scratch).name, workers))
        return Quadratic(workers=workers)

    summary, failures = compare(problem, tmp_path / "records", tmp_path / "work", simulator=simulator)
    assert failures == []
    assert made == [("response_surface", 3), ("nelder_mead", 2)]

    surface = summary["methods"]["response_surface"]
    simplex = summary["methods"]["nelder_mead"]
    assert surface["stop"] == "batches" and surface["simulations"] <= worst_case(problem)
    assert simplex["target"] == surface["cost"]
    assert simplex["stop"] == "target" and simplex["cost"] <= surface["cost"]
    assert simplex["simulations"] <= 100

    saved = json.loads((tmp_path / "records" / "summary.json").read_text())
    assert saved["methods"]["nelder_mead"]["simulations"] == simplex["simulations"]
    assert saved["start"] == {"a": 3.0, "b": 20.0, "c": 1.5}
    for name in ("response_surface", "nelder_mead"):
        with open(tmp_path / "records" / f"{name}.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
        assert len(rows) == summary["methods"][name]["simulations"]
        assert {"simulation", "a", "delay_ns@cold", "delay_ns@hot", "cost", "best"} <= set(rows[0])
    assert float(rows[0]["a"]) == 3.0 and float(rows[0]["b"]) == 20.0
    assert (tmp_path / "records" / "response_surface" / "final.json").is_file()


def test_a_method_that_fails_is_recorded_and_the_other_still_runs(tmp_path):
    from sizing.spice import SimulationError

    class Broken(Quadratic):
        def evaluate(self, points):
            if self.points >= 5:
                raise SimulationError("point 5: operating point not converged")
            return super().evaluate(points)

    def simulator(problem, scratch, workers):
        return Broken() if Path(scratch).name == "response_surface" else Quadratic()

    summary, failures = compare(quadratic_problem(max_batches=3), tmp_path, tmp_path / "work",
                                simulator=simulator)
    assert failures == ["response surface: point 5: operating point not converged"]
    assert summary["methods"]["response_surface"]["stop"].startswith("failed: point 5")
    simplex = summary["methods"]["nelder_mead"]
    assert simplex["target"] is None and simplex["stop"] in ("converged", "budget")
