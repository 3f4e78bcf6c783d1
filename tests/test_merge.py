# =============================================================================
# test_merge.py : merged extraction, its names, areas and mismatch
# =============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import chevlo_merge as merge  # noqa: E402

from sizing.spice import Corner, corner_header  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def netlist(text, tmp_path, name):
    path = tmp_path / name
    path.write_text(text)
    return merge.read_netlist(path)


# --- One finger set, Magic's names, the schematic's, and the merge --------------------------

FINGERS = """* fingers
.subckt flat label0x label1x
X0 a_10_20# a_5_5# label1x label1x sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.15 ps=1.3 w=1 l=1
X1 label1x a_5_5# a_10_20# label1x sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=1
X2 a_10_20# a_5_5# label1x label1x sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.29 ps=2.58 w=1 l=1
X3 label1x label1x label1x label1x sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
X4 label0x a_5_5# sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 a_10_20# label1x 1.5f
C1 a_10_20# label1x 0.5f
C2 a_5_5# a_99_99# 0.2f $ **FLOATING
C3 label0x label1x 0f
.ends
"""

NAMED = """* chevlo_test, extracted by Magic
.subckt chevlo_test OUT VSS
X0 drain gate VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.15 ps=1.3 w=1 l=1
X1 VSS gate drain VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.15 ps=1.3 w=1 l=1
X2 drain gate VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.29 ps=2.58 w=1 l=1
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
X4 OUT gate sky130_fd_pr__cap_mim_m3_1 l=4 w=4
.ends
"""

# as Magic's merge conservative writes the same layout, areas of its first finger
MERGED = """* merged
.subckt flat label0x label1x
X0 a_10_20# a_5_5# label1x label1x sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.15 ps=1.3 w=1 l=1 M=3
X3 label1x label1x label1x label1x sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0 ps=0 w=1 l=1
X4 label0x a_5_5# sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 a_10_20# label1x 1.5f
C1 a_10_20# label1x 0.5f
C2 a_5_5# a_99_99# 0.2f $ **FLOATING
C3 label0x label1x 0f
.ends
"""


@pytest.fixture
def three(tmp_path):
    fingers = netlist(FINGERS, tmp_path, "fingers.spice")
    named = netlist(NAMED, tmp_path, "named.spice")
    merged = netlist(MERGED, tmp_path, "merged.spice")
    return fingers, named, merged, merge.name_map(fingers, named)


def test_names_come_from_the_named_netlist_by_position(three):
    *_, names = three
    assert names == {"a_10_20#": "drain", "a_5_5#": "gate", "label1x": "VSS", "label0x": "OUT"}


def test_a_merged_finger_set_keeps_its_fingers_areas_and_carries_mult(three):
    fingers, _, merged, names = three
    devices, _ = merge.merge(fingers, merged, names)
    nfet = next(device for device in devices if device.model == NFET)
    assert nfet.nodes == ["drain", "gate", "VSS", "VSS"]
    assert (nfet.params["m"], nfet.params["mult"]) == (3, 3)
    # drain areas 0.29 + 0.15 + 0.15 on drain, 0.15 + 0.15 + 0.29 on VSS, over three fingers
    assert nfet.params["ad"] == pytest.approx(0.59 / 3)
    assert nfet.params["as"] == pytest.approx(0.59 / 3)
    assert nfet.params["pd"] == pytest.approx(5.18 / 3)
    assert nfet.params["ps"] == pytest.approx(5.18 / 3)


def test_shorted_dummies_and_zero_capacitors_go_and_parallel_ones_add(three):
    fingers, _, merged, names = three
    devices, capacitors = merge.merge(fingers, merged, names)
    assert len(devices) == 2 and all(len(set(device.nodes)) > 1 for device in devices)
    assert dict(capacitors) == {("VSS", "drain"): pytest.approx(2e-15),
                                ("float_a_99_99", "gate"): pytest.approx(0.2e-15)}


def test_the_written_netlist_reads_back(three, tmp_path):
    fingers, named, merged, names = three
    devices, capacitors = merge.merge(fingers, merged, names)
    merge.write_netlist(tmp_path / "out.spice", "chevlo_test", named.ports, devices, capacitors, 5, "test")
    back = merge.read_netlist(tmp_path / "out.spice")
    assert back.ports == ["OUT", "VSS"]
    assert [device.nodes for device in back.devices] == [device.nodes for device in devices]
    assert back.devices[0].params["mult"] == 3 and back.devices[0].params["m"] == 3
    assert "#" not in (tmp_path / "out.spice").read_text().split(".subckt")[1]


# --- Refusals --------------------------------------------------------------------------------

def test_a_net_with_two_schematic_names_is_refused(tmp_path):
    fingers = netlist(FINGERS, tmp_path, "fingers.spice")
    named = netlist(NAMED.replace("X2 drain gate VSS", "X2 other gate VSS"), tmp_path, "named.spice")
    with pytest.raises(merge.MergeError, match="both drain and other"):
        merge.name_map(fingers, named)


def test_devices_out_of_order_are_refused(tmp_path):
    fingers = netlist(FINGERS, tmp_path, "fingers.spice")
    named = netlist(NAMED.replace("w=4", "w=5"), tmp_path, "named.spice")
    with pytest.raises(merge.MergeError, match="is not X4"):
        merge.name_map(fingers, named)


def test_a_merge_that_loses_fingers_is_refused(three, tmp_path):
    fingers, _, _, names = three
    short = netlist(MERGED.replace("M=3", "M=2"), tmp_path, "short.spice")
    with pytest.raises(merge.MergeError, match="holds 2 of the 3 fingers"):
        merge.merge(fingers, short, names)


def test_a_merged_device_of_unknown_mismatch_scaling_is_refused(tmp_path):
    text = ".subckt flat a b\nX0 a b a sky130_fd_pr__res_high_po_0p35 l=10 M=2\n.ends\n"
    fingers = netlist(".subckt flat a b\nX0 a b a sky130_fd_pr__res_high_po_0p35 l=10\n"
                      "X1 a b a sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n", tmp_path, "f.spice")
    with pytest.raises(merge.MergeError, match="mismatch scaling"):
        merge.merge(fingers, netlist(text, tmp_path, "m.spice"), {"a": "A", "b": "B"})


@pytest.mark.parametrize("line, message", [
    ("X0 a b sky130_fd_pr__nfet_01v8 w=x l=1", "not a number"),
    ("R0 a b 10k", "neither a device nor a capacitor"),
    ("C0 a b", "is not 'C a b value'"),
])
def test_a_garbled_line_is_refused(tmp_path, line, message):
    with pytest.raises(merge.MergeError, match=message):
        netlist(f".subckt flat a b\n{line}\n.ends\n", tmp_path, "bad.spice")


def test_a_netlist_without_its_subcircuit_is_refused(tmp_path):
    with pytest.raises(merge.MergeError, match="no .subckt"):
        netlist("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n", tmp_path, "bad.spice")


# --- Mismatch of a merged finger set -----------------------------------------------------------
# Four separate nfet_01v8 fingers of 1 um by 1 um against the same four merged
# by the tool, at 0.6 V on gate and drain, 50 of each in one deck so that each
# instance draws its own mismatch. The kit scales the threshold's spread with
# 1 / sqrt(l w mult), so the merged device must spread as the four do, where
# M=4 alone spreads as one finger does, about twice as much.

SAMPLES = 50


def merged_line(tmp_path):
    fingers = netlist(".subckt flat d g s\n" + "".join(
        f"X{k} d g s s {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1\n" for k in range(4)) + ".ends\n",
        tmp_path, "fingers.spice")
    magic = netlist(f".subckt flat d g s\nX0 d g s s {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1 M=4\n"
                    ".ends\n", tmp_path, "magic.spice")
    devices, _ = merge.merge(fingers, magic, {"d": "d", "g": "g", "s": "s"})
    merge.write_netlist(tmp_path / "set.spice", "finger_set", ["d", "g", "s"], devices, [], 4, "test")
    lines = [line for line in (tmp_path / "set.spice").read_text().splitlines() if line.startswith("X")]
    assert len(lines) == 1
    return lines[0]


def spreads(tmp_path, merged):
    header = corner_header(Corner("tt", "tt", 1.8, 27), Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A")
    header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    without_mult = re.sub(r" mult=\S+", "", merged)
    cells = [
        ".subckt fingers d g s",
        *(f"X{k} d g s s {NFET} ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1" for k in range(4)),
        ".ends fingers",
        ".subckt merged d g s", merged, ".ends merged",
        ".subckt unscaled d g s", without_mult, ".ends unscaled",
    ]
    body = ["vg g 0 0.6"]
    saves = []
    for kind in ("fingers", "merged", "unscaled"):
        for k in range(SAMPLES):
            body += [f"v{kind}{k} g d{kind}{k} 0", f"x{kind}{k} d{kind}{k} g 0 {kind}"]
            saves.append(f"i(v{kind}{k})")
    deck = "\n".join(["merged finger set mismatch", header, *cells, *body, ".control", "set num_threads=1",
                      "op", *(f"print {save}" for save in saves), ".endc", ".end", ""])
    (tmp_path / "mismatch.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "mismatch.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    currents = {match.group(1): float(match.group(2))
                for match in re.finditer(r"^i\((v\w+)\)\s*=\s*(\S+)", done.stdout, re.MULTILINE)}
    assert len(currents) == 3 * SAMPLES, done.stdout[-2000:]
    result = {}
    for kind in ("fingers", "merged", "unscaled"):
        values = np.array([currents[f"v{kind}{k}"] for k in range(SAMPLES)])
        result[kind] = values.std(ddof=1) / abs(values.mean())
    return result


@pytest.mark.ngspice
def test_a_merged_finger_set_spreads_as_its_fingers(tmp_path):
    line = merged_line(tmp_path)
    assert " M=4 " in f"{line} " and " mult=4" in line
    spread = spreads(tmp_path, line)
    # 50 samples hold a spread to about 10 %; M=4 without mult spreads about twice as much
    assert spread["merged"] == pytest.approx(spread["fingers"], rel=0.3)
    assert spread["unscaled"] > 1.6 * spread["fingers"]
