# ============================================================================
# test_sizing_doe.py : fractional-factorial designs and their validation
# ============================================================================

import math

import numpy as np
import pytest

from sizing.doe import DesignError, defining_relation, fractional_factorial, resolution, validate, parse_generator


# --- Generators and resolution -----------------------------------------------

def test_eight_factors_in_sixteen_runs_are_resolution_four():
    design = fractional_factorial(8, ["E=ABC", "F=BCD", "G=ACD", "H=ABD"], minimum_resolution=4)
    assert design.resolution == 4
    assert design.label == "2^(8-4) IV"
    assert design.matrix.shape == (16 + 3, 8)
    words = defining_relation([parse_generator(g) for g in ["E=ABC", "F=BCD", "G=ACD", "H=ABD"]])
    assert len(words) == 15
    assert min(len(letters) for _, letters in words) == 4


def test_generated_columns_follow_their_words():
    design = fractional_factorial(5, ["E=-ABCD"], minimum_resolution=5, centre_points=0)
    matrix = design.matrix
    assert design.resolution == 5
    assert np.array_equal(matrix[:, 4], -matrix[:, 0] * matrix[:, 1] * matrix[:, 2] * matrix[:, 3])
    assert len({tuple(row) for row in matrix}) == 16


def test_full_factorial_has_no_alias():
    design = fractional_factorial(3, centre_points=2)
    assert design.resolution == math.inf
    assert design.matrix.shape == (10, 3)
    assert np.all(design.matrix[-2:] == 0.0)


def test_standard_fractions_are_resolution_four_or_more():
    for factors in range(5, 12):
        assert fractional_factorial(factors, centre_points=0).resolution >= 4


def test_generators_below_the_resolution_asked_are_refused():
    # D=AB, E=AC in 8 runs: the word ABD has three letters
    with pytest.raises(DesignError, match="resolution III, below the IV asked for"):
        fractional_factorial(5, ["D=AB", "E=AC"], minimum_resolution=4)
    assert fractional_factorial(5, ["D=AB", "E=AC"], minimum_resolution=3).resolution == 3


def test_a_generator_that_copies_a_factor_is_refused():
    with pytest.raises(DesignError, match="resolution II"):
        fractional_factorial(4, ["D=A"], minimum_resolution=3)


def test_malformed_generators_are_refused():
    with pytest.raises(DesignError, match="not of the form"):
        parse_generator("E+ABC")
    with pytest.raises(DesignError, match="not a base factor"):
        fractional_factorial(5, ["E=ABCE"])
    with pytest.raises(DesignError, match="need E"):
        fractional_factorial(5, ["F=ABCD"])


def test_resolution_of_two_generators():
    assert resolution([parse_generator("E=ABC"), parse_generator("F=BCD")]) == 4
    assert resolution([parse_generator("E=ABC"), parse_generator("F=ABD")]) == 4
    assert resolution([parse_generator("E=AB"), parse_generator("F=AC")]) == 3


# --- Validation --------------------------------------------------------------

def full(factors):
    return fractional_factorial(factors, centre_points=0).matrix.copy()


def test_a_good_matrix_passes():
    matrix = np.vstack([full(3), np.zeros((3, 3))])
    assert validate(matrix, 3).shape == (11, 3)


def test_a_level_other_than_plus_or_minus_one_is_refused():
    matrix = full(3)
    matrix[2, 1] = 0.5
    with pytest.raises(DesignError, match="row 3, column B has level 0.5; levels must be -1 or"):
        validate(matrix, 3)


def test_a_partial_centre_row_is_refused():
    matrix = np.vstack([full(3), [0.0, 0.0, 1.0]])
    with pytest.raises(DesignError, match="row 9 is a partial centre row"):
        validate(matrix, 3)


def test_wrong_column_count_is_refused():
    with pytest.raises(DesignError, match="has 3 columns for 4 factors"):
        validate(full(3), 4)


def test_too_few_rows_are_refused():
    with pytest.raises(DesignError, match="3 factorial rows; 3 main effects and the mean need at least 4"):
        validate(full(3)[:3], 3)


def test_a_one_dimensional_matrix_is_refused():
    with pytest.raises(DesignError, match="two-dimensional"):
        validate([1.0, -1.0, 1.0], 3)


def test_equal_main_effect_columns_are_refused():
    matrix = full(3)
    matrix[:, 2] = matrix[:, 0]
    with pytest.raises(DesignError, match="main effects A and C are aliased \\(equal columns\\)"):
        validate(matrix, 3)


def test_opposite_main_effect_columns_are_refused():
    matrix = full(3)
    matrix[:, 1] = -matrix[:, 2]
    with pytest.raises(DesignError, match="main effects B and C are aliased \\(opposite columns\\)"):
        validate(matrix, 3)


def test_partly_aliased_main_effects_are_refused():
    matrix = np.array([[1, 1], [1, 1], [1, -1], [-1, -1], [-1, 1], [-1, -1]], dtype=float)
    with pytest.raises(DesignError, match="main effects A and B are partly aliased \\(correlation 0.33\\)"):
        validate(matrix, 2)


def test_a_constant_column_is_refused():
    matrix = full(3)
    matrix[:, 1] = 1.0
    with pytest.raises(DesignError, match="column B is constant, so its main effect is aliased with the mean"):
        validate(matrix, 3)


def test_nan_is_refused():
    matrix = full(3)
    matrix[4, 0] = np.nan
    with pytest.raises(DesignError, match="row 5, column A is NaN"):
        validate(matrix, 3)


def test_inf_is_refused():
    matrix = full(3)
    matrix[0, 2] = -np.inf
    with pytest.raises(DesignError, match="row 1, column C is inf"):
        validate(matrix, 3)


def test_factor_names_appear_in_the_message():
    matrix = full(2)
    matrix[:, 1] = matrix[:, 0]
    with pytest.raises(DesignError, match="main effects unit_l and unit_w are aliased"):
        validate(matrix, 2, ["unit_l", "unit_w"])
