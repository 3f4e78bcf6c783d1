# ============================================================================
# test_sizing_descent.py : steepest descent and simulated step checks
# ============================================================================

import numpy as np
import pytest

from sizing.descent import Path, check_steps, steepest_path


def bowl(centre, weights=(1.0, 1.0)):
    centre, weights = np.asarray(centre), np.asarray(weights)
    return lambda x: float(np.sum(weights * (x - centre) ** 2))


def test_the_path_reaches_an_inside_minimum():
    path = steepest_path(bowl([0.3, -0.4], [1.0, 4.0]), np.zeros(2))
    assert path.end == pytest.approx([0.3, -0.4], abs=2e-3)
    assert np.all(np.diff(path.values) < 0.0)
    assert path.gain == pytest.approx(0.09 + 4 * 0.16, rel=1e-3)


def test_the_path_stops_on_the_region_edge():
    path = steepest_path(bowl([1.6, 0.2]), np.zeros(2))
    assert path.end == pytest.approx([1.0, 0.2], abs=2e-3)
    assert np.all(path.points >= -1.0) and np.all(path.points <= 1.0)


def test_a_flat_function_gives_no_step():
    path = steepest_path(lambda x: 1.0, np.zeros(3))
    assert path.length == 0.0
    assert path.gain == 0.0


def test_points_along_the_path_by_arc_length():
    path = Path(np.array([[0.0, 0.0], [1.0, 0.0], [1.0, 1.0]]), np.array([2.0, 1.0, 0.0]))
    assert path.at(1.0) == pytest.approx([1.0, 1.0])
    assert path.at(0.5) == pytest.approx([1.0, 0.0])
    assert path.at(0.25) == pytest.approx([0.5, 0.0])


def test_the_step_shrinks_while_the_simulated_cost_is_not_lower():
    path = Path(np.array([[0.0], [1.0]]), np.array([1.0, 0.0]))
    simulated = {1.0: 5.0, 0.5: 3.0, 0.25: 0.5}
    result = check_steps(path, lambda x: 0.0, lambda x: (simulated[float(x[0])], None),
                         incumbent=1.0, shrinks=3)
    assert [trial.fraction for trial in result.trials] == [1.0, 0.5, 0.25]
    assert result.best.simulated == 0.5


def test_the_first_lower_step_is_accepted():
    path = Path(np.array([[0.0], [1.0]]), np.array([1.0, 0.0]))
    result = check_steps(path, lambda x: 0.0, lambda x: (0.2, None), incumbent=1.0)
    assert len(result.trials) == 1
    assert result.best.fraction == 1.0


def test_the_shrinking_is_bounded():
    path = Path(np.array([[0.0], [1.0]]), np.array([1.0, 0.0]))
    result = check_steps(path, lambda x: 0.0, lambda x: (9.0, None), incumbent=1.0, shrinks=2)
    assert [trial.fraction for trial in result.trials] == [1.0, 0.5, 0.25]
