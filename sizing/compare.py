# ============================================================================
# compare.py : response surface against Nelder-Mead, one problem
# ============================================================================

import csv
import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import Bounds, minimize

from . import cost as costs
from .cost import CostError
from .doe import DesignError, fractional_factorial
from .grid import BinError
from .netlist import NetlistError
from .run import Recorder, optimise
from .spice import Ngspice, SimulationError
from .surface import SurfaceError

BUDGET  = 100
WORKERS = 3
FATOL   = 1e-4

# A failure of either method is recorded and the other still runs
FAULTS = (BinError, CostError, DesignError, NetlistError, SimulationError, SurfaceError, OSError)


class CompareError(ValueError):
    pass


class _Stop(Exception):
    def __init__(self, reason):
        super().__init__(reason)
        self.reason = reason


# --- Every simulated point ---------------------------------------------------

@dataclass
class Point:
    number: int
    sizes: np.ndarray
    figures: dict
    cost: float


class Ledger:
    """Passes points to a simulator and keeps each one with its cost, in order."""

    def __init__(self, problem, simulator, echo=None):
        self.problem = problem
        self.simulator = simulator
        self.echo = echo or (lambda text: None)
        self.points = []

    def price(self, figures):
        problem = self.problem
        return costs.cost(figures, problem.limits, problem.p, problem.width, problem.secondary)

    def evaluate(self, points):
        results = self.simulator.evaluate(points)
        for sizes, figures in zip(points, results):
            point = Point(len(self.points) + 1, np.array(sizes, dtype=float), figures, self.price(figures))
            self.points.append(point)
            self.echo(f"  simulation {point.number:3d}: "
                      + " ".join(f"{size:g}" for size in point.sizes) + f", cost {point.cost:.4g}")
        return results

    def best(self):
        return min(self.points, key=lambda point: point.cost) if self.points else None

    def write(self, path, kind):
        problem = self.problem
        figures = [f"{figure}@{corner.name}" for corner in problem.corners
                   for figure in problem.figures()]
        best = float("inf")
        with open(path, "w", newline="", encoding="utf-8") as handle:
            writer = csv.writer(handle)
            writer.writerow(["simulation", "method"] + problem.names + figures + ["cost", "best"])
            for point in self.points:
                best = min(best, point.cost)
                cells = [point.number, kind] + [f"{size:.6g}" for size in point.sizes]
                for corner in problem.corners:
                    for figure in problem.figures():
                        found = point.figures.get(corner.name, {}).get(figure)
                        cells.append("" if found is None else f"{found:.10g}")
                writer.writerow(cells + [f"{point.cost:.6e}", f"{best:.6e}"])


# --- Nelder-Mead -------------------------------------------------------------

@dataclass
class Search:
    sizes: np.ndarray
    cost: float
    figures: dict
    reason: str
    evaluations: int
    simulations: int
    iterations: int | None
    seconds: float


def start_of(problem):
    """Centre and first half-widths of the response-surface tool."""
    return problem.place((problem.low + problem.high) / 2.0), (problem.high - problem.low) / 2.0


def nelder_mead(problem, simulator, start=None, step=None, budget=BUDGET, target=None,
                evaluations=None):
    """Minimise the problem's cost with scipy's Nelder-Mead through simulator.

    The search runs in coded units, start + step * u, inside the factor
    ranges. Each vertex is placed as the response-surface tool places its
    points, and a placed point already simulated keeps its cost without a
    new simulation. The search ends at budget simulations, at the first cost
    at or below target, on scipy's own tolerances, or after evaluations calls
    of the cost (20 times the budget by default).
    """
    count = len(problem.factors)
    if count == 0:
        raise CompareError(f"{problem.name}: no factors to search")
    centre, half = start_of(problem)
    start = centre if start is None else np.asarray(start, dtype=float)
    step = half if step is None else np.asarray(step, dtype=float)
    for label, vector in (("start", start), ("step", step)):
        if vector.shape != (count,):
            raise CompareError(f"{problem.name}: {label} gives {vector.size} values for {count} factors")
        if not np.all(np.isfinite(vector)):
            raise CompareError(f"{problem.name}: {label} is not finite")
    if np.any(step <= 0.0):
        raise CompareError(f"{problem.name}: every step must be positive")
    if np.any(start < problem.low) or np.any(start > problem.high):
        raise CompareError(f"{problem.name}: start lies outside the factor ranges")
    if int(budget) < 1:
        raise CompareError(f"{problem.name}: a budget of {budget} simulations")
    budget = int(budget)
    evaluations = int(evaluations or 20 * budget)

    def price(figures):
        return costs.cost(figures, problem.limits, problem.p, problem.width, problem.secondary)

    started = time.monotonic()
    seen = {}
    state = {"evaluations": 0, "simulations": 0, "best": None}

    def objective(coded):
        sizes = problem.place(start + step * np.asarray(coded, dtype=float))
        key = tuple(sizes)
        if key not in seen:
            if state["simulations"] >= budget:
                raise _Stop("budget")
            state["simulations"] += 1
            figures = simulator.evaluate([sizes])[0]
            seen[key] = (price(figures), figures, sizes)
        state["evaluations"] += 1
        value = seen[key][0]
        if state["best"] is None or value < state["best"][0]:
            state["best"] = seen[key]
        if target is not None and value <= target:
            raise _Stop("target")
        return value

    # Simplex of one step along each factor, downwards where upwards leaves the range
    lower = (problem.low - start) / step
    upper = (problem.high - start) / step
    simplex = np.zeros((count + 1, count))
    for index in range(count):
        simplex[index + 1, index] = 1.0 if upper[index] >= 1.0 else -1.0

    # scipy's own stop needs every vertex within xatol of the best, here the
    # smallest half-width floor of the response-surface tool in coded units
    xatol = float(np.min(problem.floor(start) / step))

    iterations = None
    try:
        result = minimize(objective, np.zeros(count), method="Nelder-Mead",
                          bounds=Bounds(lower, upper),
                          options={"initial_simplex": simplex, "xatol": xatol, "fatol": FATOL,
                                   "maxfev": evaluations, "maxiter": 100 * evaluations})
        reason = "converged" if result.success else "evaluations"
        iterations = int(result.nit)
    except _Stop as stop:
        reason = stop.reason
    value, figures, sizes = state["best"]
    return Search(sizes, value, figures, reason, state["evaluations"], state["simulations"],
                  iterations, time.monotonic() - started)


# --- Comparison run ----------------------------------------------------------

def worst_case(problem):
    """Most simulations the response-surface tool can take on this problem."""
    design = fractional_factorial(len(problem.factors), problem.generators,
                                  problem.resolution, problem.centre_points)
    return problem.max_batches * (design.runs + problem.shrinks + 1) + 1


def _figures(problem, figures):
    return {corner.name: dict(figures.get(corner.name, {})) for corner in problem.corners}


def _result(problem, ledger, seconds, **fields):
    best = ledger.best()
    fields.update(simulations=len(ledger.points), seconds=round(seconds, 1))
    if best is not None:
        fields.setdefault("cost", best.cost)
        fields.setdefault("sizes", dict(zip(problem.names, map(float, best.sizes))))
        fields.setdefault("figures", _figures(problem, best.figures))
        fields["first_at_best"] = best.number
    return fields


def compare(problem, records, scratch, budget=BUDGET, workers=WORKERS, echo=None, simulator=Ngspice):
    """Run both methods from the same start and record them in records.

    simulator(problem, scratch, workers=n) gives each method its own simulator.
    """
    echo = echo or (lambda text: None)
    if not problem.factors:
        raise CompareError(f"{problem.name}: no factors to search")
    most = worst_case(problem)
    if most > budget:
        raise CompareError(f"{problem.name}: the response-surface run may take {most} simulations, "
                           f"more than the budget of {budget}; lower max_batches")
    records = Path(records)
    scratch = Path(scratch)
    records.mkdir(parents=True, exist_ok=True)
    for stale in ("summary.json", "response_surface.csv", "nelder_mead.csv"):
        (records / stale).unlink(missing_ok=True)

    start, half = start_of(problem)
    jobs = sum(len(bench.corners or problem.corners) for bench in problem.benches)
    summary = {
        "problem": problem.name,
        "started": time.strftime("%Y-%m-%dT%H:%M:%S"),
        "simulation": "one candidate point run on every bench at every corner of the problem",
        "budget": budget,
        "factors": problem.names,
        "start": dict(zip(problem.names, map(float, start))),
        "first_half_widths": dict(zip(problem.names, map(float, half))),
        "corners": [corner.name for corner in problem.corners],
        "methods": {},
    }

    def save():
        text = json.dumps(summary, indent=2)
        (records / "summary.json").write_text(text + "\n", encoding="utf-8")

    failures = []

    # Response surface
    began = time.monotonic()
    surface = Ledger(problem, simulator(problem, scratch / "response_surface", workers=workers), echo)
    echo(f"response surface: {workers} workers, at most {most} simulations")
    target = None
    try:
        outcome = optimise(problem, surface, Recorder(records / "response_surface", problem), echo=echo)
        target = outcome.cost
        entry = _result(problem, surface, time.monotonic() - began, stop=outcome.reason,
                        batches=outcome.batches, cost=outcome.cost,
                        sizes=dict(zip(problem.names, map(float, outcome.sizes))),
                        figures=_figures(problem, outcome.figures), workers=workers)
    except FAULTS as error:
        failures.append(f"response surface: {error}")
        entry = _result(problem, surface, time.monotonic() - began, stop=f"failed: {error}",
                        workers=workers)
    surface.write(records / "response_surface.csv", "response_surface")
    summary["methods"]["response_surface"] = entry
    save()

    # Nelder-Mead, one point at a time
    began = time.monotonic()
    sequential = min(workers, jobs)
    simplex = Ledger(problem, simulator(problem, scratch / "nelder_mead", workers=sequential), echo)
    echo(f"nelder-mead: {sequential} workers, budget {budget}, target "
         + ("none" if target is None else f"{target:.6g}"))
    try:
        search = nelder_mead(problem, simplex, start, half, budget, target)
        entry = _result(problem, simplex, time.monotonic() - began, stop=search.reason,
                        evaluations=search.evaluations, iterations=search.iterations,
                        target=target, workers=sequential)
    except FAULTS as error:
        failures.append(f"nelder-mead: {error}")
        entry = _result(problem, simplex, time.monotonic() - began, stop=f"failed: {error}",
                        target=target, workers=sequential)
    simplex.write(records / "nelder_mead.csv", "nelder_mead")
    summary["methods"]["nelder_mead"] = entry
    summary["seconds"] = round(sum(m["seconds"] for m in summary["methods"].values()), 1)
    save()

    for name, method in summary["methods"].items():
        cost = method.get("cost")
        echo(f"{name}: {method['stop']}, {method['simulations']} simulations, "
             + ("no cost" if cost is None else f"cost {cost:.4g}") + f", {method['seconds']:.0f} s")
    return summary, failures
