# ============================================================================
# test_sizing_problem.py : problem files
# ============================================================================

from pathlib import Path

import pytest

from sizing.problem import ProblemError, load

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
DIVIDER = (CASES / "divider.toml").read_text()


def test_the_divider_problem_loads():
    problem = load(CASES / "divider.toml")
    assert problem.names == ["unit_l"]
    factor = problem.factors[0]
    assert (factor.low, factor.high, factor.grid) == (30.0, 80.0, 0.005)
    assert [t.instance for t in factor.targets][:3] == ["xrt1", "xrt2", "xrt3"]
    assert len(factor.targets) == 12
    assert [c.name for c in problem.corners] == ["tt", "ss_cold", "ff_hot"]
    assert problem.corners[1].res == "high" and problem.corners[0].res == "typical"
    assert [(l.figure, l.kind, l.value) for l in problem.limits] == [
        ("idiv_ua", "min", 3.95), ("idiv_ua", "max", 4.05),
        ("fb_ratio", "min", 0.499), ("fb_ratio", "max", 0.501)]
    assert problem.workers == 2 and problem.p == 8.0 and problem.centre_points == 3
    assert problem.bins is None
    assert problem.cells == [str(CASES / "divider_cell.sp")]


def test_edits_cover_every_tied_instance():
    problem = load(CASES / "divider.toml")
    edits = problem.edits([52.5])
    cell = edits[str(CASES / "divider_cell.sp")]
    assert len(cell) == 12
    assert cell[("test_div", "xrb6")] == {"l": 52.5}


def variant(tmp_path, old, new):
    path = tmp_path / "divider.toml"
    text = DIVIDER.replace(old, new, 1)
    assert text != DIVIDER
    text = text.replace('"divider_cell.sp"', f'"{CASES / "divider_cell.sp"}"')
    text = text.replace('"divider_bench.sp"', f'"{CASES / "divider_bench.sp"}"')
    path.write_text(text)
    return path


@pytest.mark.parametrize("old, new, message", [
    ('name          = "divider"', 'name = "divider"\nworker = 2', "unknown key worker"),
    ('instance  = "xrt1"', 'instance  = "xrt9"', "no instance xrt9 in subcircuit test_div"),
    ('parameter = "l"', 'parameter = "nf"', "instance xrt1 in .* has no parameter nf"),
    ('parameter = "l"', 'parameter = "ad"', "parameter ad is not one of w, l, m, nf"),
    ('low       = 30', 'low       = 90', "low 90 is not below high 80"),
    ('"xrb5", "xrb6"]', '"xrb5", "xrb7"]', "no instance xrb7"),
    ('idiv_ua  = { min', 'iq_ua  = { min', "no bench prints iq_ua"),
    ('fb_ratio = { min = 0.499, max = 0.501 }', 'fb_ratio = { least = 0.499 }', "unknown key least"),
    ('subckt    = "test_div"', 'subckt    = "test_nothing"', "no subcircuit test_nothing"),
])
def test_a_faulty_problem_is_refused(tmp_path, old, new, message):
    with pytest.raises(ProblemError, match=message):
        load(variant(tmp_path, old, new))


def test_a_missing_problem_file_fails(tmp_path):
    with pytest.raises(ProblemError, match="no problem file"):
        load(tmp_path / "none.toml")
