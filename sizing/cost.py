# ============================================================================
# cost.py : smooth worst-case cost over figures and corners
# ============================================================================

from dataclasses import dataclass

import numpy as np


class CostError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    figure: str
    kind: str
    value: float
    corners: tuple | None = None
    scale: float | None = None

    def __post_init__(self):
        if self.kind not in ("min", "max"):
            raise CostError(f"limit on {self.figure} is '{self.kind}'; use min or max")
        if self.norm == 0.0:
            raise CostError(f"limit {self.kind} = 0 on {self.figure} cannot be normalised; give a scale")

    @property
    def norm(self):
        return abs(self.scale if self.scale is not None else self.value)

    def shortfall(self, value):
        if self.kind == "min":
            return (self.value - value) / self.norm
        return (value - self.value) / self.norm


@dataclass(frozen=True)
class Secondary:
    figure: str
    weight: float
    scale: float
    corners: tuple | None = None

    def __post_init__(self):
        if self.scale == 0.0:
            raise CostError(f"secondary objective {self.figure} needs a non-zero scale")


def softplus(shortfall, width):
    """Smooth max(0, s); a width of 0 gives the exact hinge."""
    if width == 0.0:
        return np.maximum(0.0, shortfall)
    return width * np.logaddexp(0.0, np.asarray(shortfall, dtype=float) / width)


def _corners(rule, figures):
    names = rule.corners if rule.corners is not None else tuple(figures)
    missing = [name for name in names if name not in figures]
    if missing:
        raise CostError(f"{rule.figure}: no results at corner {', '.join(missing)}")
    return names


def _value(figures, corner, name):
    try:
        return figures[corner][name]
    except KeyError:
        raise CostError(f"figure {name} missing at corner {corner}") from None


def worst_shortfall(limit, figures):
    """Largest normalised shortfall of one limit over its corners."""
    return max(limit.shortfall(_value(figures, corner, limit.figure))
               for corner in _corners(limit, figures))


def terms(figures, limits, p=8.0, width=0.01, secondary=None):
    """Each limit's worst shortfall and its share of the cost, from {corner: {figure: value}}."""
    rows = []
    for limit in limits:
        shortfall = worst_shortfall(limit, figures)
        rows.append((limit, shortfall, float(softplus(shortfall, width)) ** p))
    extra = 0.0
    if secondary is not None:
        worst = max(_value(figures, corner, secondary.figure)
                    for corner in _corners(secondary, figures))
        extra = secondary.weight * worst / secondary.scale
    return rows, extra


def cost(figures, limits, p=8.0, width=0.01, secondary=None):
    rows, extra = terms(figures, limits, p, width, secondary)
    return sum(share for _, _, share in rows) + extra
