# ============================================================================
# descent.py : steepest descent on the surface cost
# ============================================================================

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Path:
    points: np.ndarray
    values: np.ndarray

    @property
    def end(self):
        return self.points[-1]

    @property
    def gain(self):
        return float(self.values[0] - self.values[-1])

    @property
    def length(self):
        steps = np.diff(self.points, axis=0)
        return float(np.sum(np.linalg.norm(steps, axis=1))) if len(steps) else 0.0

    def at(self, fraction):
        """Point a given fraction of the way along the path, by arc length."""
        if len(self.points) == 1 or fraction >= 1.0:
            return self.end.copy()
        steps = np.linalg.norm(np.diff(self.points, axis=0), axis=1)
        target = fraction * steps.sum()
        reached = 0.0
        for index, step in enumerate(steps):
            if reached + step >= target and step > 0.0:
                share = (target - reached) / step
                return self.points[index] + share * (self.points[index + 1] - self.points[index])
            reached += step
        return self.end.copy()


def gradient(function, point, lower, upper, delta=1e-4):
    grad = np.zeros_like(point)
    for i in range(point.size):
        up, down = point.copy(), point.copy()
        up[i] = min(point[i] + delta, upper)
        down[i] = max(point[i] - delta, lower)
        span = up[i] - down[i]
        if span > 0.0:
            grad[i] = (function(up) - function(down)) / span
    return grad


def steepest_path(function, start, lower=-1.0, upper=1.0, step=0.1,
                  smallest=1e-3, largest=0.25, iterations=500):
    """Projected steepest descent inside the box, from start."""
    point = np.clip(np.asarray(start, dtype=float), lower, upper)
    value = function(point)
    points, values = [point.copy()], [value]
    for _ in range(iterations):
        if step < smallest:
            break
        direction = -gradient(function, point, lower, upper)
        direction[(point <= lower) & (direction < 0.0)] = 0.0
        direction[(point >= upper) & (direction > 0.0)] = 0.0
        norm = np.linalg.norm(direction)
        if norm == 0.0 or not np.isfinite(norm):
            break
        trial = np.clip(point + step * direction / norm, lower, upper)
        trial_value = function(trial)
        if trial_value < value:
            point, value = trial, trial_value
            points.append(point.copy())
            values.append(value)
            step = min(step * 1.5, largest)
        else:
            step /= 2.0
    return Path(np.array(points), np.array(values))


# --- Steps checked by simulation ---------------------------------------------

@dataclass
class Trial:
    fraction: float
    point: np.ndarray
    predicted: float
    simulated: float
    detail: object = None


@dataclass
class StepResult:
    trials: list = field(default_factory=list)

    @property
    def best(self):
        return min(self.trials, key=lambda trial: trial.simulated) if self.trials else None


def check_steps(path, predict, simulate, incumbent, shrinks=3):
    """Simulate along the path, shrinking the step while the cost does not drop.

    simulate(point) returns (cost, detail). Trials stop at the first that beats
    the incumbent's simulated cost, or after the last shrink.
    """
    result = StepResult()
    fraction = 1.0
    for _ in range(shrinks + 1):
        point = path.at(fraction)
        simulated, detail = simulate(point)
        result.trials.append(Trial(fraction, point, float(predict(point)), float(simulated), detail))
        if simulated < incumbent:
            break
        fraction /= 2.0
    return result
