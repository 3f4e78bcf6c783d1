# ============================================================================
# surface.py : least-squares polynomial surface per figure
# ============================================================================

import itertools
from dataclasses import dataclass

import numpy as np

class SurfaceError(ValueError):
    pass


# --- Model terms -------------------------------------------------------------

def centre_rows(matrix):
    return np.all(np.asarray(matrix) == 0.0, axis=1)


def model_terms(matrix):
    """Terms a coded design can estimate.

    A two-factor interaction is kept only when its column is clear, so an
    interaction aliased with a main effect or with another interaction is
    dropped rather than charged to one arbitrary pair of its chain.
    """
    matrix = np.asarray(matrix, dtype=float)
    centre = centre_rows(matrix)
    factorial = matrix[~centre]
    factors = matrix.shape[1]

    terms = [()] + [(i,) for i in range(factors)]
    columns = {(): np.ones(factorial.shape[0])}
    for i in range(factors):
        columns[(i,)] = factorial[:, i]
    pairs = list(itertools.combinations(range(factors), 2))
    for pair in pairs:
        columns[pair] = factorial[:, pair[0]] * factorial[:, pair[1]]

    def aliased(term):
        column = columns[term]
        return any(other != term and (np.array_equal(column, columns[other])
                                      or np.array_equal(column, -columns[other]))
                   for other in columns)

    kept = [pair for pair in pairs if not aliased(pair)]

    # Partial aliasing in a general matrix: keep what stays full rank
    basis = np.column_stack([columns[term] for term in terms])
    for pair in kept:
        trial = np.column_stack([basis, columns[pair]])
        if np.linalg.matrix_rank(trial) == trial.shape[1]:
            basis = trial
            terms.append(pair)

    return terms


def model_matrix(points, terms):
    points = np.atleast_2d(np.asarray(points, dtype=float))
    columns = []
    for term in terms:
        if term == ():
            columns.append(np.ones(points.shape[0]))
        else:
            column = np.ones(points.shape[0])
            for index in term:
                column = column * points[:, index]
            columns.append(column)
    return np.column_stack(columns)


# --- Fit ---------------------------------------------------------------------

@dataclass
class Surface:
    terms: list
    coefficients: np.ndarray
    r2: float
    curvature: float | None
    scatter: float | None

    def predict(self, points):
        values = model_matrix(points, self.terms) @ self.coefficients
        return values if np.ndim(points) > 1 else float(values[0])

    def describe(self, names):
        labels = []
        for term in self.terms:
            if term == ():
                labels.append("mean")
            else:
                labels.append("*".join(names[i] for i in term))
        return dict(zip(labels, (float(c) for c in self.coefficients)))


def fit(points, values, terms, centre):
    """Fit one figure over the coded points actually simulated.

    The curvature (factorial mean less centre mean) and the scatter of the
    repeated centre runs are estimates kept beside the surface; the two-level
    design cannot place the curvature on any one factor, so the surface itself
    holds only the mean, the main effects and the clear interactions.
    """
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    centre = np.asarray(centre, dtype=bool)
    if points.shape[0] != values.shape[0]:
        raise SurfaceError(f"{points.shape[0]} points for {values.shape[0]} values")
    if not np.all(np.isfinite(values)):
        raise SurfaceError("a figure to fit is NaN or inf")

    basis = model_matrix(points, terms)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise SurfaceError("the simulated points do not support the model terms")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)

    residual = values - basis @ coefficients
    total = float(np.sum((values - values.mean()) ** 2))
    error = float(np.sum(residual ** 2))
    r2 = 1.0 - error / total if total > 0.0 else (1.0 if error <= 1e-24 else 0.0)

    curvature = scatter = None
    if centre.any() and (~centre).any():
        curvature = float(values[~centre].mean() - values[centre].mean())
    if centre.sum() >= 2:
        repeated = values[centre]
        scatter = 0.0 if np.ptp(repeated) == 0.0 else float(np.std(repeated, ddof=1))
    return Surface(list(terms), coefficients, r2, curvature, scatter)
