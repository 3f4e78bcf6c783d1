# ============================================================================
# test_sizing_surface.py : polynomial surfaces from two-level designs
# ============================================================================

import numpy as np
import pytest

from sizing.doe import fractional_factorial
from sizing.surface import SurfaceError, centre_rows, fit, model_terms


def test_full_factorial_keeps_every_interaction():
    design = fractional_factorial(3, centre_points=3)
    assert model_terms(design.matrix) == [(), (0,), (1,), (2,), (0, 1), (0, 2), (1, 2)]


def test_resolution_four_drops_the_aliased_interactions():
    design = fractional_factorial(8, centre_points=3)
    assert model_terms(design.matrix) == [()] + [(i,) for i in range(8)]


def test_resolution_five_keeps_the_clear_interactions():
    design = fractional_factorial(5, centre_points=0)
    terms = model_terms(design.matrix)
    assert len(terms) == 1 + 5 + 10


def test_a_known_polynomial_is_recovered():
    design = fractional_factorial(3, centre_points=3)
    x = design.matrix
    y = 2.0 + 0.5 * x[:, 0] - 1.5 * x[:, 2] + 0.25 * x[:, 0] * x[:, 1]
    surface = fit(x, y, model_terms(x), centre_rows(x))
    assert surface.r2 == pytest.approx(1.0)
    assert surface.coefficients == pytest.approx([2.0, 0.5, 0.0, -1.5, 0.25, 0.0, 0.0], abs=1e-12)
    assert surface.predict(np.array([0.5, -1.0, 0.2])) == pytest.approx(2.0 + 0.25 - 0.3 - 0.125)


def test_curvature_and_scatter_come_from_the_centre_points():
    design = fractional_factorial(2, centre_points=3)
    x = design.matrix
    y = 1.0 + x[:, 0] + x[:, 0] ** 2 + x[:, 1] ** 2
    y[-3:] = [0.9, 1.0, 1.1]
    surface = fit(x, y, model_terms(x), centre_rows(x))
    # factorial mean 3.0, centre mean 1.0
    assert surface.curvature == pytest.approx(2.0)
    assert surface.scatter == pytest.approx(0.1)
    assert surface.r2 < 1.0


def test_snapped_points_are_fitted_where_they_lie():
    design = fractional_factorial(2, centre_points=1)
    x = design.matrix * np.array([0.98, 1.02])
    y = 3.0 * x[:, 0] - x[:, 1]
    surface = fit(x, y, model_terms(design.matrix), centre_rows(design.matrix))
    assert surface.coefficients[:3] == pytest.approx([0.0, 3.0, -1.0], abs=1e-12)


def test_nan_figures_are_refused():
    design = fractional_factorial(2, centre_points=0)
    y = np.array([1.0, np.nan, 2.0, 3.0])
    with pytest.raises(SurfaceError, match="NaN or inf"):
        fit(design.matrix, y, model_terms(design.matrix), centre_rows(design.matrix))
