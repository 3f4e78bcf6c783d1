# ============================================================================
# test_sizing_netlist.py : size edits on instance lines
# ============================================================================

from pathlib import Path

import pytest

from sizing.netlist import NetlistError, find_instance, junctions, set_parameters

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
AMP = (CASES / "amp_cell.sp").read_text()
DIVIDER = (CASES / "divider_cell.sp").read_text()


def test_a_known_file_gets_the_new_value():
    text = set_parameters(DIVIDER, "test_div", "xrb3", {"l": 52.53})
    changed = [line for line in text.splitlines() if "52.53" in line]
    assert changed == ["xrb3  nb2   nb3   VSS  sky130_fd_pr__res_high_po w=0.69 l=52.53"]
    assert len(text.splitlines()) == len(DIVIDER.splitlines())
    assert text.replace("l=52.53", "l=40") == DIVIDER


def test_a_value_on_a_continuation_line_is_edited():
    text = set_parameters(DIVIDER, "test_div", "xrt6", {"l": 61.2, "w": 1.41})
    assert "+                      w=1.41 l=61.2\n" in text
    assert find_instance(text, "test_div", "xrt6").parameters == {"w": "1.41", "l": "61.2"}


def test_the_junctions_follow_a_new_width():
    text = set_parameters(AMP, "test_amp", "xin1", {"w": 24})
    parameters = find_instance(text, "test_amp", "xin1").parameters
    # Wf = 6 um: ad = 2 * 6 * 0.29, as = 3 * 6 * 0.29, pd = 4 * 6.29, ps = 6 * 6.29
    assert parameters == {"w": "24", "l": "1", "nf": "4", "ad": "3.48", "as": "5.22",
                          "pd": "25.16", "ps": "37.74", "m": "1"}
    assert find_instance(text, "test_amp", "xin2").parameters["w"] == "20"


def test_a_length_leaves_the_junctions_alone():
    text = set_parameters(AMP, "test_amp", "xld1", {"l": 2.5})
    assert "xld1  OUTN  OUTN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=2.5 ad=0.58 as=0.58 pd=4.58 ps=4.58" in text


def test_later_columns_stay_aligned():
    text = ".subckt c a b\nxm1 a b b b sky130_fd_pr__nfet_01v8 w=1    l=4   nf=1\n.ends c\n"
    assert "w=1.5  l=4   nf=1\n" in set_parameters(text, "c", "xm1", {"w": 1.5})
    assert "w=1    l=12  nf=1\n" in set_parameters(text, "c", "xm1", {"l": 12})
    assert "w=1    l=4.125 nf=1\n" in set_parameters(text, "c", "xm1", {"l": 4.125})


def test_junction_formulas():
    assert junctions(2.0, 1) == pytest.approx({"ad": 0.58, "as": 0.58, "pd": 4.58, "ps": 4.58})
    assert junctions(20.0, 4) == pytest.approx({"ad": 2.9, "as": 4.35, "pd": 21.16, "ps": 31.74})


def test_the_subcircuit_scopes_the_instance():
    text = set_parameters(AMP, "test_copy", "xin1", {"w": 3})
    assert find_instance(text, "test_copy", "xin1").parameters["w"] == "3"
    assert find_instance(text, "test_amp", "xin1").parameters["w"] == "20"


def test_the_device_is_read():
    assert find_instance(AMP, "test_amp", "xin2").device == "sky130_fd_pr__pfet_01v8_lvt"
    assert find_instance(DIVIDER, "test_div", "xrt6").device == "sky130_fd_pr__res_high_po"


def test_counts_are_written_as_whole_numbers():
    text = set_parameters(AMP, "test_amp", "xin1", {"m": 2.0})
    assert "ps=31.74 m=2\n" in text
    with pytest.raises(NetlistError, match="not a whole count"):
        set_parameters(AMP, "test_amp", "xin1", {"m": 1.5})


# --- Refusals ----------------------------------------------------------------

def test_an_unknown_instance_fails():
    with pytest.raises(NetlistError, match="no instance xin3 in subcircuit test_amp"):
        set_parameters(AMP, "test_amp", "xin3", {"w": 2})


def test_an_unknown_parameter_fails():
    with pytest.raises(NetlistError, match="instance xld1 in test_amp has no parameter nf"):
        set_parameters(AMP, "test_amp", "xld1", {"nf": 2})


def test_an_unknown_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit test_nothing"):
        set_parameters(AMP, "test_nothing", "xin1", {"w": 2})


def test_a_parameter_given_twice_fails():
    text = AMP.replace("w=2 l=2 ad=0.58", "w=2 l=2 w=3 ad=0.58", 1)
    with pytest.raises(NetlistError, match="gives w= twice"):
        set_parameters(text, "test_amp", "xld1", {"l": 3})
