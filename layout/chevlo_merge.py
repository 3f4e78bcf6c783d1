#!/usr/bin/env python3
# =============================================================================
# chevlo_merge.py : extracted block netlists with parallel fingers merged
# =============================================================================
"""Writes build/merged/CELL.spice for each block named, the netlist that the
sign-off simulates through the cell's extracted key.

Magic extracts the flattened block twice from one .ext, once finger by finger
and once with ext2spice merge conservative. `signoff extract` gives the
finger-by-finger netlist with the schematic's port order and net names, in the
same device order as Magic's own, so the names of the merged netlist come from
those two by position. Each merged device then carries mult equal to its M,
because the kit scales mismatch with 1 / sqrt(l w mult) and ngspice takes M as a
plain multiplier; its junction areas and perimeters are the sums of its fingers'
on each net, divided by M. Devices with every terminal on one net are dropped,
and capacitors in parallel are summed."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["chevlo_bias", "chevlo_ea", "chevlo_comp", "chevlo_pass", "chevlo_div"]

# Models whose kit subcircuit scales only its mismatch by mult
MULT_MODELS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__cap_mim_m3_1",
}
# Each junction of a MOS device: its terminal in the node list, area and perimeter
JUNCTIONS = ((0, "ad", "pd"), (2, "as", "ps"))

EXTRACT_TCL = """crashbackups stop
drc off
gds read flat.gds
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o fingers.spice
ext2spice merge conservative
ext2spice -o merged.spice
quit -noprompt
"""


class MergeError(RuntimeError):
    pass


# --- Netlist lines -----------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)

    @property
    def mos(self):
        return len(self.nodes) == 4

    def multiplier(self):
        return self.params.get("m", 1.0)


@dataclass
class Netlist:
    ports: list
    devices: list
    capacitors: list


def read_netlist(path):
    """Devices (X lines), capacitors (C lines) and ports of a flat extracted netlist."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports, devices, capacitors = None, [], []
    for line in lines:
        # Magic marks a capacitor to a net with no device as '$ **FLOATING'
        words = line.partition("$")[0].split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("x"):
            split = [index for index, word in enumerate(words) if "=" in word]
            first = split[0] if split else len(words)
            params = {}
            for word in words[first:]:
                key, _, value = word.partition("=")
                params[key.lower()] = number(value)
            devices.append(Device(words[0], words[1:first - 1], words[first - 1], params))
        elif head.startswith("c"):
            if len(words) != 4:
                raise MergeError(f"{path}: capacitor line '{line}' is not 'C a b value'")
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise MergeError(f"{path}: line '{line}' is neither a device nor a capacitor")
    if ports is None:
        raise MergeError(f"{path}: no .subckt line")
    return Netlist(ports, devices, capacitors)


# --- Names ---------------------------------------------------------------------------

def name_map(fingers, named):
    """Magic's net names to the schematic's, from two finger-by-finger netlists of
    one layout that list the same devices in the same order."""
    if len(fingers.devices) != len(named.devices):
        raise MergeError(f"Magic wrote {len(fingers.devices)} devices and signoff extract "
                         f"{len(named.devices)}")
    names = {}
    for ours, theirs in zip(fingers.devices, named.devices):
        same = (ours.model == theirs.model and len(ours.nodes) == len(theirs.nodes)
                and all(math.isclose(ours.params.get(key, 0), theirs.params.get(key, 0), rel_tol=1e-9)
                        for key in ("w", "l")))
        if not same:
            raise MergeError(f"device {ours.name} of Magic's netlist is not {theirs.name} of "
                             f"signoff extract's")
        for magic, schematic in zip(ours.nodes, theirs.nodes):
            if names.setdefault(magic, schematic) != schematic:
                raise MergeError(f"Magic's net {magic} is both {names[magic]} and {schematic}")
    if len(set(names.values())) != len(names):
        raise MergeError("two of Magic's nets take one schematic name")
    return names


def rename(node, names):
    """A schematic name, or for a net that reaches no device, Magic's name without
    the '#' that ngspice would read as a branch."""
    if node in names:
        return names[node]
    return "float_" + re.sub(r"[^A-Za-z0-9_]", "_", node).strip("_")


# --- Merge --------------------------------------------------------------------------------

def group_key(device):
    """Devices that Magic may merge: one model, size, gate and bulk, and one pair of
    source and drain nets in either order."""
    size = tuple(round(device.params.get(key, 0), 9) for key in ("w", "l"))
    if device.mos:
        drain, gate, source, bulk = device.nodes
        return device.model, size, gate, bulk, frozenset((drain, source))
    return device.model, size, tuple(device.nodes)


def finger_areas(devices):
    """Sum of each group's fingers, and of their junction areas and perimeters on each
    net: {key: (fingers, {(net, 'a' or 'p'): total})}."""
    groups = defaultdict(lambda: [0.0, defaultdict(float)])
    for device in devices:
        entry = groups[group_key(device)]
        entry[0] += device.multiplier()
        if device.mos:
            for terminal, area, perimeter in JUNCTIONS:
                net = device.nodes[terminal]
                entry[1][(net, "a")] += device.params.get(area, 0) * device.multiplier()
                entry[1][(net, "p")] += device.params.get(perimeter, 0) * device.multiplier()
    return groups


def shorted(device):
    return len(set(device.nodes)) == 1


def renamed(devices, names):
    return [Device(d.name, [rename(n, names) for n in d.nodes], d.model, dict(d.params)) for d in devices]


def merge(fingers, merged, names):
    """The merged devices and capacitors under the schematic's names, with mult and
    the fingers' own areas, shorted devices dropped."""
    groups = finger_areas(renamed(fingers.devices, names))
    merged_named = renamed(merged.devices, names)

    counts = defaultdict(float)
    for device in merged_named:
        counts[group_key(device)] += device.multiplier()
    for key, (total, _) in groups.items():
        if not math.isclose(counts.get(key, 0), total):
            raise MergeError(f"the merged netlist holds {counts.get(key, 0):g} of the {total:g} "
                             f"fingers of {key}")

    devices = []
    for device in merged_named:
        if shorted(device):
            continue
        count = device.multiplier()
        if count != int(count) or count < 1:
            raise MergeError(f"{device.name}: M={count:g} is not a whole count")
        if count > 1:
            if device.model not in MULT_MODELS:
                raise MergeError(f"{device.name}: {device.model} merged with M={count:g}, whose "
                                 f"mismatch scaling by mult is not known here")
            device.params["mult"] = count
        if device.mos:
            total, areas = groups[group_key(device)]
            # a MOS capacitor's drain and source share the net's total
            share = 2 * total if device.nodes[0] == device.nodes[2] else total
            for terminal, area, perimeter in JUNCTIONS:
                net = device.nodes[terminal]
                device.params[area] = areas[(net, "a")] / share
                device.params[perimeter] = areas[(net, "p")] / share
        devices.append(device)

    capacitors = defaultdict(float)
    for first, second, value in merged.capacitors:
        pair = tuple(sorted((rename(first, names), rename(second, names))))
        if pair[0] != pair[1] and value > 0:
            capacitors[pair] += value
    return devices, sorted(capacitors.items())


def write_netlist(path, cell, ports, devices, capacitors, fingers, source):
    order = ["w", "l", "ad", "as", "pd", "ps", "m", "mult"]
    lines = [
        "* " + "=" * 76,
        f"* {cell}.spice : extracted {cell}, parallel fingers merged",
        "* " + "=" * 76,
        f"* Generated by layout/chevlo_merge.py from {source} (Magic's ext2spice merge",
        f"* conservative, {fingers} devices to {len(devices)}). Do not edit.",
        f".subckt {cell} {' '.join(ports)}",
    ]
    for index, device in enumerate(devices):
        keys = [key for key in order if key in device.params]
        keys += sorted(key for key in device.params if key not in order)
        values = " ".join(f"{'M' if key == 'm' else key}={device.params[key]:.6g}" for key in keys)
        lines.append(f"X{index} {' '.join(device.nodes)} {device.model} {values}")
    for index, ((first, second), value) in enumerate(capacitors):
        lines.append(f"C{index} {first} {second} {value * 1e15:.6g}f")
    lines += [f".ends {cell}", ""]
    Path(path).write_text("\n".join(lines))


# --- Tools ---------------------------------------------------------------------------------

def run(command, cwd, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, timeout=900)
    if done.returncode != 0:
        raise MergeError(f"{' '.join(map(str, command))} exited {done.returncode}, see {log}")


def flatten(source, target):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MergeError(f"{source}: {len(tops)} top cells")
    tops[0].flatten(-1, True)
    tops[0].name = "flat"
    layout.write(str(target))


def extract(cell, work):
    source = ROOT / "build" / "layout" / f"{cell}.gds"
    if not source.is_file():
        raise MergeError(f"{source.relative_to(ROOT)} is missing: run make layout first")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flatten(source, work / "flat.gds")
    (work / "extract.tcl").write_text(EXTRACT_TCL)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], work, work / "magic.log")
    if "exttospice finished" not in (work / "magic.log").read_text():
        raise MergeError(f"Magic did not finish, see {work / 'magic.log'}")

    # signoff extract refuses a configuration that names this file as the cell's
    # extraction, so it reads a configuration of the cell alone
    config = work / "names.toml"
    config.write_text(f'include = "signoff/{cell}.limits.toml"\n\n[[cell]]\nname = "{cell}"\n'
                      f'schematic = "ip/{cell}.sp"\nlayout = "build/layout/{cell}.gds"\n')
    run(["signoff", "extract", str(config.relative_to(ROOT)), cell], ROOT, work / "signoff.log")
    named = ROOT / "build" / "extracted" / f"{cell}.spice"
    shutil.copy(named, work / "named.spice")
    return source


def build(cell, out):
    work = ROOT / "build" / "merged" / "work" / cell
    source = extract(cell, work)
    fingers = read_netlist(work / "fingers.spice")
    named = read_netlist(work / "named.spice")
    merged = read_netlist(work / "merged.spice")
    names = name_map(fingers, named)
    devices, capacitors = merge(fingers, merged, names)
    ports = named.ports
    for port in ports:
        if port not in names.values():
            raise MergeError(f"port {port} reaches no device of the merged netlist")
    target = out / f"{cell}.spice"
    write_netlist(target, cell, ports, devices, capacitors, len(fingers.devices), source.relative_to(ROOT))
    print(f"wrote {target.relative_to(ROOT)}: {len(fingers.devices)} devices to {len(devices)}, "
          f"{len(capacitors)} capacitors")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "merged")
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        for cell in options.cells:
            build(cell, options.out)
    except MergeError as error:
        sys.exit(f"chevlo_merge: {error}")


if __name__ == "__main__":
    main()
