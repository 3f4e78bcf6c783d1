# ============================================================================
# doe.py : two-level fractional-factorial designs
# ============================================================================

import itertools
import math
import re
from dataclasses import dataclass

import numpy as np

# Letter I is skipped, as in the usual design tables.
LETTERS = "ABCDEFGHJKLMNOPQRSTUVWXYZ"

# Minimum-aberration fractions in 16 or 32 runs, resolution IV or better
STANDARD_GENERATORS = {
    5: ("E=ABCD",),
    6: ("E=ABC", "F=BCD"),
    7: ("E=ABC", "F=BCD", "G=ACD"),
    8: ("E=ABC", "F=BCD", "G=ACD", "H=ABD"),
    9: ("F=BCDE", "G=ACDE", "H=ABDE", "J=ABCE"),
    10: ("F=ABCD", "G=ABCE", "H=ABDE", "J=ACDE", "K=BCDE"),
    11: ("F=ABC", "G=BCD", "H=CDE", "J=ACD", "K=ADE", "L=BDE"),
}


class DesignError(ValueError):
    pass


def roman(resolution):
    if resolution == math.inf:
        return "full"
    numerals = ["", "I", "II", "III", "IV", "V", "VI", "VII", "VIII", "IX", "X"]
    return numerals[resolution] if resolution < len(numerals) else str(resolution)


# --- Generators --------------------------------------------------------------

@dataclass(frozen=True)
class Generator:
    letter: str
    word: str
    sign: int

    def __str__(self):
        return f"{self.letter}={'-' if self.sign < 0 else ''}{self.word}"


def parse_generator(text):
    match = re.fullmatch(r"\s*([A-Z])\s*=\s*([+-]?)\s*([A-Z]+)\s*", text.upper())
    if not match:
        raise DesignError(f"generator '{text}' is not of the form E=ABC")
    letter, sign, word = match.groups()
    if len(set(word)) != len(word):
        raise DesignError(f"generator '{text}' repeats a letter")
    return Generator(letter, word, -1 if sign == "-" else 1)


def check_generators(factors, generators):
    if factors > len(LETTERS):
        raise DesignError(f"{factors} factors is more than the {len(LETTERS)} letters a design can name")
    base = factors - len(generators)
    if base < 1:
        raise DesignError(f"{len(generators)} generators leave no base factor for {factors} factors")
    base_letters = set(LETTERS[:base])
    expected = LETTERS[base:factors]
    letters = [generator.letter for generator in generators]
    if sorted(letters) != sorted(expected):
        raise DesignError(
            f"generators define {', '.join(letters) or 'nothing'}; "
            f"{factors} factors from {base} base factors need {', '.join(expected)}")
    for generator in generators:
        stray = set(generator.word) - base_letters
        if stray:
            raise DesignError(
                f"generator {generator} uses {''.join(sorted(stray))}, "
                f"which is not a base factor ({''.join(sorted(base_letters))})")
    return base


def defining_relation(generators):
    """Every word of the defining relation, as (sign, letters) pairs."""
    words = []
    for count in range(1, len(generators) + 1):
        for group in itertools.combinations(generators, count):
            letters = frozenset()
            sign = 1
            for generator in group:
                letters = letters ^ frozenset(generator.word + generator.letter)
                sign *= generator.sign
            words.append((sign, letters))
    return words


def resolution(generators):
    words = defining_relation(generators)
    if not words:
        return math.inf
    return min(len(letters) for _, letters in words)


# --- Design ------------------------------------------------------------------

@dataclass
class Design:
    factors: int
    generators: tuple
    resolution: float
    matrix: np.ndarray
    centre_points: int

    @property
    def runs(self):
        return self.matrix.shape[0]

    @property
    def label(self):
        p = len(self.generators)
        if p == 0:
            return f"2^{self.factors} full"
        return f"2^({self.factors}-{p}) {roman(self.resolution)}"


def fractional_factorial(factors, generators=None, minimum_resolution=4, centre_points=3):
    """Two-level design in standard order, followed by its centre points."""
    if factors < 1:
        raise DesignError("a design needs at least one factor")
    if centre_points < 0:
        raise DesignError("the number of centre points cannot be negative")
    if generators is None:
        generators = STANDARD_GENERATORS.get(factors, ())
        if factors > 11:
            raise DesignError(f"no standard fraction for {factors} factors; give generators")
    parsed = tuple(parse_generator(text) if isinstance(text, str) else text for text in generators)
    base = check_generators(factors, parsed)

    found = resolution(parsed)
    if found < minimum_resolution:
        raise DesignError(
            f"generators {', '.join(map(str, parsed))} give resolution {roman(found)}, "
            f"below the {roman(minimum_resolution)} asked for")

    # Yates order, A alternating fastest
    levels = np.array(list(itertools.product((-1.0, 1.0), repeat=base)))[:, ::-1]
    columns = {LETTERS[i]: levels[:, i] for i in range(base)}
    for generator in parsed:
        column = np.full(levels.shape[0], float(generator.sign))
        for letter in generator.word:
            column = column * columns[letter]
        columns[generator.letter] = column
    matrix = np.column_stack([columns[LETTERS[i]] for i in range(factors)])
    matrix = np.vstack([matrix, np.zeros((centre_points, factors))])

    validate(matrix, factors)
    return Design(factors, parsed, found, matrix, centre_points)


# --- Validation --------------------------------------------------------------

def validate(matrix, factors, names=None):
    """Check a coded design matrix and return it as a float array."""
    names = list(names) if names else [LETTERS[i] if i < len(LETTERS) else f"x{i + 1}"
                                       for i in range(factors)]
    try:
        array = np.asarray(matrix, dtype=float)
    except (TypeError, ValueError) as error:
        raise DesignError(f"design matrix is not numeric: {error}") from None
    if array.ndim != 2:
        raise DesignError(f"design matrix must be two-dimensional, not of shape {array.shape}")
    if array.shape[1] != factors:
        raise DesignError(
            f"design matrix has {array.shape[1]} columns for {factors} factors")

    # NaN and inf
    for row, column in zip(*np.nonzero(~np.isfinite(array))):
        kind = "NaN" if np.isnan(array[row, column]) else "inf"
        raise DesignError(f"design matrix row {row + 1}, column {names[column]} is {kind}")

    # Levels and centre rows
    centre = np.all(array == 0.0, axis=1)
    for row in range(array.shape[0]):
        if centre[row]:
            continue
        for column in range(factors):
            value = array[row, column]
            if value == 0.0:
                raise DesignError(
                    f"design matrix row {row + 1} is a partial centre row "
                    f"(column {names[column]} at 0); a centre row has every factor at 0")
            if value not in (-1.0, 1.0):
                raise DesignError(
                    f"design matrix row {row + 1}, column {names[column]} has level {value:g}; "
                    f"levels must be -1 or +1")

    factorial = array[~centre]
    if factorial.shape[0] < factors + 1:
        raise DesignError(
            f"design matrix has {factorial.shape[0]} factorial rows; "
            f"{factors} main effects and the mean need at least {factors + 1}")

    # Main effects against the mean and against each other
    for column in range(factors):
        values = factorial[:, column]
        if np.all(values == values[0]):
            raise DesignError(
                f"column {names[column]} is constant, so its main effect is aliased with the mean")
        if values.sum() != 0.0:
            raise DesignError(
                f"column {names[column]} is unbalanced ({int((values > 0).sum())} high, "
                f"{int((values < 0).sum())} low), so its main effect is partly aliased with the mean")
    for first, second in itertools.combinations(range(factors), 2):
        a, b = factorial[:, first], factorial[:, second]
        if np.array_equal(a, b):
            raise DesignError(
                f"main effects {names[first]} and {names[second]} are aliased (equal columns)")
        if np.array_equal(a, -b):
            raise DesignError(
                f"main effects {names[first]} and {names[second]} are aliased (opposite columns)")
        correlation = float(a @ b) / factorial.shape[0]
        if correlation != 0.0:
            raise DesignError(
                f"main effects {names[first]} and {names[second]} are partly aliased "
                f"(correlation {correlation:.2f})")
    model = np.column_stack([np.ones(factorial.shape[0]), factorial])
    if np.linalg.matrix_rank(model) < factors + 1:
        raise DesignError("main effects are aliased: the design does not separate every factor")
    return array
