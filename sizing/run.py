# ============================================================================
# run.py : response-surface sizing loop and its records
# ============================================================================

import csv
import json
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cost as costs
from .descent import check_steps, steepest_path
from .doe import fractional_factorial, validate
from .surface import centre_rows, fit, model_terms


# A factor accepted this close to the region's edge keeps its width, because
# its optimum probably lies beyond the edge.
EDGE = 0.75


class ResumeError(Exception):
    pass


@dataclass
class Candidate:
    kind: str
    sizes: np.ndarray
    cost: float
    figures: dict


@dataclass
class Outcome:
    sizes: np.ndarray
    cost: float
    figures: dict
    reason: str
    batches: int
    simulations: int
    seconds: float


# --- Records -----------------------------------------------------------------

class Recorder:
    def __init__(self, folder, problem, resume=False):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.problem = problem
        if resume:
            # An interrupted run goes on from its last recorded batch
            path = self.folder / "summary.json"
            if not path.is_file():
                raise ResumeError(f"{path}: no summary to resume from")
            self.summary = json.loads(path.read_text(encoding="utf-8"))
            if "final" in self.summary:
                raise ResumeError(f"{path}: the run has ended ({self.summary.get('stop')})")
            if self.summary.get("factors") != problem.names or not self.summary.get("batches"):
                raise ResumeError(f"{path}: not an interrupted run of these factors")
            self.summary.pop("stop", None)
            self.summary.setdefault("resumed", []).append(time.strftime("%Y-%m-%dT%H:%M:%S"))
            return
        for stale in [*self.folder.glob("batch_*.csv"), *(self.folder / name for name in
                      ("summary.json", "final.json", "verify.csv"))]:
            stale.unlink(missing_ok=True)
        self.summary = {"problem": os.path.relpath(problem.source, self.folder),
                        "started": time.strftime("%Y-%m-%dT%H:%M:%S"), "batches": []}

    def _columns(self):
        names = self.problem.names
        figures = [f"{figure}@{corner.name}" for corner in self.problem.corners
                   for figure in self.problem.figures()]
        return ["run", "kind"] + [f"x_{n}" for n in names] + names + figures + ["cost"]

    def batch(self, number, rows):
        self.table(f"batch_{number:02d}.csv", rows)

    def table(self, name, rows):
        path = self.folder / name
        with open(path, "w", newline="", encoding="utf-8") as handle:
            writer = csv.writer(handle)
            writer.writerow(self._columns())
            for index, (kind, coded, sizes, figures, value) in enumerate(rows, 1):
                cells = [index, kind] + [f"{x:.6g}" for x in coded] + [f"{s:.6g}" for s in sizes]
                for corner in self.problem.corners:
                    for figure in self.problem.figures():
                        found = figures.get(corner.name, {}).get(figure)
                        cells.append("" if found is None else f"{found:.10g}")
                cells.append(f"{value:.6e}")
                writer.writerow(cells)

    def write_summary(self, **extra):
        self.summary.update(extra)
        text = json.dumps(self.summary, indent=2, default=_plain)
        (self.folder / "summary.json").write_text(text + "\n", encoding="utf-8")

    def final(self, outcome):
        root = self.problem.root
        sizes = []
        for factor, value in zip(self.problem.factors, outcome.sizes):
            sizes.append({
                "name": factor.name, "parameter": factor.parameter, "value": float(value),
                "targets": [{"file": os.path.relpath(t.file, root), "subckt": t.subckt,
                             "instance": t.instance} for t in factor.targets]})
        data = {"problem": os.path.relpath(self.problem.source, self.folder),
                "root": os.path.relpath(root, self.folder), "reason": outcome.reason,
                "cost": outcome.cost, "batches": outcome.batches,
                "simulations": outcome.simulations, "seconds": round(outcome.seconds, 1),
                "sizes": sizes, "figures": outcome.figures}
        text = json.dumps(data, indent=2, default=_plain)
        (self.folder / "final.json").write_text(text + "\n", encoding="utf-8")


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"cannot record {type(value).__name__}")


# --- Loop --------------------------------------------------------------------

def shrinkage(problem, centre, half, sizes):
    """Halve each factor's region, unless the best point is at its edge with room beyond."""
    offset = sizes - centre
    room = np.where(offset > 0.0, problem.high - sizes, sizes - problem.low)
    beyond = (np.abs(offset) >= EDGE * half) & (room >= half / 2.0)
    return np.where(beyond, 1.0, 0.5)


def recentre(problem, centre, half, sizes, at_floor):
    """Region of the next batch around the accepted sizes, or None when it is at its floor."""
    if np.all(at_floor):
        return None
    shrink = shrinkage(problem, centre, half, sizes)
    floor = problem.floor(sizes)
    at_floor = half * shrink <= floor
    half = np.minimum(np.maximum(half * shrink, floor), (problem.high - problem.low) / 2.0)
    centre = problem.place(np.clip(sizes, problem.low + half, problem.high - half))
    return centre, half, at_floor


def optimise(problem, simulator, recorder=None, echo=None, resume=False):
    """Size the problem's factors; simulator.evaluate(points) gives the figures.

    With resume, the run goes on after the last batch in the recorder's summary,
    from the region that batch's accepted point gives.
    """
    echo = echo or (lambda text: None)
    started = time.monotonic()
    count = len(problem.factors)
    design = fractional_factorial(count, problem.generators, problem.resolution, problem.centre_points)
    matrix = validate(design.matrix, count, problem.names)
    terms = model_terms(matrix)
    centre_mask = centre_rows(matrix)
    simulations = 0

    def evaluate(points):
        nonlocal simulations
        simulations += len(points)
        return simulator.evaluate([np.asarray(point) for point in points])

    def price(figures):
        return costs.cost(figures, problem.limits, problem.p, problem.width, problem.secondary)

    needed = set()
    for rule in list(problem.limits) + ([problem.secondary] if problem.secondary else []):
        for corner in rule.corners or [c.name for c in problem.corners]:
            needed.add((rule.figure, corner))

    centre = problem.place((problem.low + problem.high) / 2.0)
    half = (problem.high - problem.low) / 2.0
    if recorder:
        recorder.summary.update(design=design.label, factors=problem.names,
                                terms=[list(t) if isinstance(t, tuple) else t for t in terms])
    reason = None
    best = None
    batch = 0
    first_batch = 1
    at_floor = np.zeros(count, dtype=bool)
    if resume:
        for record in recorder.summary["batches"]:
            accepted = np.array([record["accepted"]["sizes"][name] for name in problem.names])
            simulations += record["runs"]
            region = recentre(problem, centre, half, accepted, at_floor)
            if region is None:
                raise ResumeError("the recorded region is at its floor: the run has ended")
            centre, half, at_floor = region
            best = Candidate(record["accepted"]["kind"], accepted, record["accepted"]["cost"], {})
        first_batch = recorder.summary["batches"][-1]["batch"] + 1
        batch = first_batch - 1
    try:
        for batch in range(first_batch, problem.max_batches + 1):
            batch_started = time.monotonic()

            # Design points
            sizes = np.array([problem.place(row) for row in centre + half * matrix])
            coded = (sizes - centre) / half
            results = evaluate(list(sizes))
            values = np.array([price(figures) for figures in results])
            rows = [("centre" if centre_mask[i] else "factorial", coded[i], sizes[i], results[i], values[i])
                    for i in range(len(sizes))]

            # Surfaces and their cost
            surfaces = {}
            for figure, corner in sorted(needed):
                series = [result[corner][figure] for result in results]
                surfaces[(figure, corner)] = fit(coded, series, terms, centre_mask)

            def predicted(point):
                figures = {}
                for (figure, corner), surface in surfaces.items():
                    figures.setdefault(corner, {})[figure] = surface.predict(point)
                return price(figures)

            candidates = [Candidate("factorial", sizes[i], values[i], results[i])
                          for i in range(len(sizes)) if not centre_mask[i]]
            if centre_mask.any():
                first = int(np.argmax(centre_mask))
                candidates.append(Candidate("centre", sizes[first], float(values[centre_mask].mean()),
                                            results[first]))
            scatter = 0.0
            if centre_mask.sum() >= 2 and np.ptp(values[centre_mask]) > 0.0:
                scatter = float(np.std(values[centre_mask], ddof=1))

            # Steepest descent, each step checked by simulation
            path = steepest_path(predicted, np.zeros(count))
            gain = path.gain
            incumbent = min(candidate.cost for candidate in candidates)
            trials = []
            if gain <= 0.0 or path.length == 0.0:
                reason = "no gain"
            elif gain < scatter:
                reason = "scatter"
            else:
                seen = {tuple(c.sizes): c for c in candidates}

                def simulate(point):
                    placed = problem.place(centre + half * point)
                    key = tuple(placed)
                    if key not in seen:
                        figures = evaluate([placed])[0]
                        seen[key] = Candidate("step", placed, price(figures), figures)
                        rows.append(("step", (placed - centre) / half, placed, figures, seen[key].cost))
                    return seen[key].cost, seen[key]

                steps = check_steps(path, predicted, simulate, incumbent, problem.shrinks)
                for trial in steps.trials:
                    trials.append({"fraction": trial.fraction, "coded": trial.point,
                                   "predicted": trial.predicted, "simulated": trial.simulated})
                    candidates.append(trial.detail)
            best = min(candidates, key=lambda candidate: candidate.cost)

            seconds = time.monotonic() - batch_started
            echo(f"batch {batch:2d}: {design.label}, cost {best.cost:.4g} ({best.kind}), "
                 f"predicted gain {gain:.3g}, scatter {scatter:.3g}, {seconds:.1f} s")
            if recorder:
                recorder.batch(batch, rows)
                recorder.summary["batches"].append({
                    "batch": batch,
                    "region": {name: {"centre": float(c), "half_width": float(h)}
                               for name, c, h in zip(problem.names, centre, half)},
                    "runs": len(rows),
                    "fit": {f"{figure}@{corner}": {"r2": s.r2, "curvature": s.curvature,
                                                   "scatter": s.scatter}
                            for (figure, corner), s in surfaces.items()},
                    "centre_scatter": scatter,
                    "predicted_start": float(path.values[0]),
                    "predicted_end": float(path.values[-1]),
                    "predicted_gain": gain,
                    "steps": trials,
                    "accepted": {"kind": best.kind, "cost": best.cost,
                                 "sizes": dict(zip(problem.names, map(float, best.sizes)))},
                    "seconds": round(seconds, 2)})
                recorder.write_summary()
            if reason:
                break

            # Recentre on the best point and halve the region
            region = recentre(problem, centre, half, best.sizes, at_floor)
            if region is None:
                reason = "region"
                break
            centre, half, at_floor = region
        else:
            reason = "batches"

        # One verifying run at the snapped final sizes
        figures = evaluate([best.sizes])[0]
        final = price(figures)
        if recorder:
            recorder.table("verify.csv", [("verify", (best.sizes - centre) / half, best.sizes, figures, final)])
    except Exception as error:
        if recorder:
            recorder.write_summary(stop=f"failed: {error}", seconds=round(time.monotonic() - started, 1))
        raise

    outcome = Outcome(best.sizes, final, figures, reason, batch, simulations,
                      time.monotonic() - started)
    if recorder:
        recorder.write_summary(stop=reason, seconds=round(outcome.seconds, 1),
                               final={"cost": final, "sizes": dict(zip(problem.names, map(float, best.sizes)))})
        recorder.final(outcome)
    echo(f"stopped ({reason}) after {batch} batches and {simulations} points: cost {final:.4g}")
    return outcome
