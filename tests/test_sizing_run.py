# ============================================================================
# test_sizing_run.py : sizing loop on known functions
# ============================================================================

import csv
import json
from pathlib import Path

import numpy as np
import pytest

from sizing.cost import Limit
from sizing.problem import Bench, Factor, Problem, Target
from sizing.run import Recorder, optimise
from sizing.spice import Corner

RANGES = {"a": (1.0, 5.0), "b": (10.0, 30.0), "c": (0.5, 2.5)}
LOW = np.array([r[0] for r in RANGES.values()])
HIGH = np.array([r[1] for r in RANGES.values()])
SCALE = (HIGH - LOW) / 2.0 * np.array([1.0, 1.25, 0.8])

# Recovered sizes must lie within 1 % of each factor's range
TOLERANCE = 0.01


def bowl_problem(**settings):
    factors = [Factor(name, "l", low, high, 0.005, [Target("none.sp", "cell", f"x{name}")])
               for name, (low, high) in RANGES.items()]
    corners = [Corner("cold", "tt", 1.8, -40.0), Corner("hot", "tt", 1.8, 105.0)]
    bench = Bench("bowl", "none.sp", ["delay_ns"], None, 60, 60.0)
    return Problem(name="bowl", source=Path("bowl.toml").resolve(), root=Path(".").resolve(),
                   kit=Path("nokit"), factors=factors, cells=[], benches=[bench], corners=corners,
                   limits=[Limit("delay_ns", "max", 1.0)], secondary=None, **settings)


class Bowl:
    """delay = 2 + |(x - optimum) / scale|^2, 0.1 ns worse when hot.

    Against a 1 ns maximum the cost is (1.1 + d^2)^8, least at the optimum.
    """

    def __init__(self, optimum, noise=0.0, seed=1):
        self.optimum = np.asarray(optimum, dtype=float)
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.points = 0

    def evaluate(self, points):
        results = []
        for point in points:
            self.points += 1
            distance = float(np.sum(((np.asarray(point) - self.optimum) / SCALE) ** 2))
            jitter = self.random.normal(0.0, self.noise, 2) if self.noise else (0.0, 0.0)
            results.append({"cold": {"delay_ns": 2.0 + distance + jitter[0]},
                            "hot": {"delay_ns": 2.1 + distance + jitter[1]}})
        return results


# --- Known minimum -----------------------------------------------------------

@pytest.mark.parametrize("optimum", [
    (2.2, 24.5, 1.1),      # inside
    (1.1, 29.0, 2.4),      # near three region edges
    (4.9, 10.3, 0.6),      # near the opposite edges
])
def test_the_known_minimum_is_recovered(optimum):
    outcome = optimise(bowl_problem(), Bowl(optimum))
    error = np.abs(outcome.sizes - np.array(optimum)) / (HIGH - LOW)
    assert np.all(error <= TOLERANCE), error
    assert outcome.cost == pytest.approx(1.1 ** 8, rel=1e-3)
    assert outcome.reason in ("region", "no gain")


def test_every_trial_size_is_on_the_grid_and_in_range():
    seen = []

    class Recording(Bowl):
        def evaluate(self, points):
            seen.extend(points)
            return super().evaluate(points)

    optimise(bowl_problem(max_batches=3), Recording((1.1, 29.0, 2.4)))
    sizes = np.array(seen)
    assert np.all(sizes >= LOW) and np.all(sizes <= HIGH)
    assert np.allclose(sizes / 0.005, np.round(sizes / 0.005), atol=1e-6)


def test_the_region_rule_stops_at_one_percent():
    problem = bowl_problem()
    outcome = optimise(problem, Bowl((1.1, 29.0, 2.4)))
    assert outcome.reason == "region"
    assert outcome.batches <= 12


# --- Noise and the scatter rule ----------------------------------------------

def test_noise_above_the_predicted_gain_stops_the_run(tmp_path):
    problem = bowl_problem()
    recorder = Recorder(tmp_path / "noisy", problem)
    outcome = optimise(problem, Bowl((2.2, 24.5, 1.1), noise=0.1, seed=1), recorder)
    assert outcome.reason == "scatter"
    assert outcome.batches == 5

    # The last batch predicted less than the centre points scatter
    last = json.loads((tmp_path / "noisy" / "summary.json").read_text())["batches"][-1]
    assert last["predicted_gain"] < last["centre_scatter"]

    # Without noise the same problem runs on
    clean = optimise(bowl_problem(), Bowl((2.2, 24.5, 1.1)))
    assert clean.batches > outcome.batches


# --- Records -----------------------------------------------------------------

def test_each_batch_is_recorded(tmp_path):
    problem = bowl_problem(max_batches=3)
    recorder = Recorder(tmp_path / "bowl", problem)
    outcome = optimise(problem, Bowl((2.2, 24.5, 1.1)), recorder)
    folder = tmp_path / "bowl"
    assert outcome.reason == "batches"
    assert sorted(p.name for p in folder.iterdir()) == [
        "batch_01.csv", "batch_02.csv", "batch_03.csv", "final.json", "summary.json", "verify.csv"]

    with open(folder / "batch_01.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["kind"] for row in rows[:11]] == ["factorial"] * 8 + ["centre"] * 3
    assert {"x_a", "a", "delay_ns@cold", "delay_ns@hot", "cost"} <= set(rows[0])
    assert float(rows[0]["a"]) == 1.0 and float(rows[0]["x_a"]) == -1.0

    summary = json.loads((folder / "summary.json").read_text())
    assert summary["design"] == "2^3 full"
    assert summary["stop"] == "batches"
    first = summary["batches"][0]
    assert first["region"]["b"] == {"centre": 20.0, "half_width": 10.0}
    assert first["fit"]["delay_ns@hot"]["r2"] < 1.0
    assert {"predicted_gain", "accepted", "seconds", "steps"} <= set(first)

    final = json.loads((folder / "final.json").read_text())
    assert [size["name"] for size in final["sizes"]] == ["a", "b", "c"]
    assert final["sizes"][0]["value"] == pytest.approx(outcome.sizes[0])
    assert final["reason"] == "batches"


def test_a_failing_simulation_is_recorded_and_raised(tmp_path):
    class Broken(Bowl):
        def evaluate(self, points):
            if self.points > 20:
                raise RuntimeError("simulator gave up")
            return super().evaluate(points)

    problem = bowl_problem()
    recorder = Recorder(tmp_path / "broken", problem)
    with pytest.raises(RuntimeError, match="gave up"):
        optimise(problem, Broken((2.2, 24.5, 1.1)), recorder)
    summary = json.loads((tmp_path / "broken" / "summary.json").read_text())
    assert summary["stop"] == "failed: simulator gave up"


# --- Resuming an interrupted run ----------------------------------------------

def test_an_interrupted_run_resumes_where_it_stopped(tmp_path):
    """A run cut after its second batch and resumed ends as the whole run does."""
    optimum = (2.2, 24.5, 1.1)
    whole = optimise(bowl_problem(max_batches=3), Bowl(optimum), Recorder(tmp_path / "whole", bowl_problem()))

    class Cut(Bowl):
        def evaluate(self, points):
            if self.points >= cut_after:
                raise KeyboardInterrupt
            return super().evaluate(points)

    summary = json.loads((tmp_path / "whole" / "summary.json").read_text())
    cut_after = sum(record["runs"] for record in summary["batches"][:2])
    problem = bowl_problem(max_batches=3)
    folder = tmp_path / "cut"
    with pytest.raises(KeyboardInterrupt):
        optimise(problem, Cut(optimum), Recorder(folder, problem))
    assert len(json.loads((folder / "summary.json").read_text())["batches"]) == 2

    resumed = optimise(problem, Bowl(optimum), Recorder(folder, problem, resume=True), resume=True)
    assert resumed.batches == whole.batches == 3
    assert resumed.simulations == whole.simulations
    assert np.allclose(resumed.sizes, whole.sizes)
    summary = json.loads((folder / "summary.json").read_text())
    assert [record["batch"] for record in summary["batches"]] == [1, 2, 3]
    assert summary["resumed"] and summary["stop"] == "batches"
    assert (folder / "batch_01.csv").is_file() and (folder / "final.json").is_file()


def test_an_ended_run_is_not_resumed(tmp_path):
    from sizing.run import ResumeError
    problem = bowl_problem(max_batches=2)
    optimise(problem, Bowl((2.2, 24.5, 1.1)), Recorder(tmp_path / "done", problem))
    with pytest.raises(ResumeError, match="has ended"):
        Recorder(tmp_path / "done", problem, resume=True)
    with pytest.raises(ResumeError, match="no summary"):
        Recorder(tmp_path / "none", problem, resume=True)
