#!/usr/bin/env python3
# =============================================================================
# spice.py : trim register's cell netlist as a SPICE subcircuit
# =============================================================================
"""Write the Yosys JSON netlist of chevlo_trim as the SPICE subcircuit
chevlo_trim, followed by the kit's subcircuits of the cells it uses."""

import argparse
import json
import re
import sys
from pathlib import Path

TOP = "chevlo_trim"
PREFIX = "sky130_fd_sc_hd__"
INPUTS = ("trim_clk", "trim_data", "trim_latch", "trim_reset_n", "ready")
OUTPUT, WIDTH = "trim", 5
SUPPLIES = ("vdd", "vss")

# port table of the generated file, in port order
PORT_TABLE = (
    ("trim_clk", "input", "serial clock, rising edge"),
    ("trim_data", "input", "serial data, MSB first"),
    ("trim_latch", "input", "high: a clock edge moves the shifted code to TRIM"),
    ("trim_reset_n", "input", "low: asynchronous reset to code 16"),
    ("ready", "input", "low: the same reset, from the regulator's bias"),
    ("trim4 .. trim0", "output", "TRIM[4:0]"),
    ("vdd", "supply", "every cell's VPWR and VPB"),
    ("vss", "ground", "every cell's VGND and VNB"),
)

# kit cell pins tied to the subcircuit's supplies
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"1": "vdd", "0": "vss"}


class NetlistError(RuntimeError):
    pass


def ports():
    """Subcircuit ports in order: the inputs, TRIM MSB first, the supplies."""
    bits = [f"{OUTPUT}{bit}" for bit in reversed(range(WIDTH))]
    return list(INPUTS) + bits + list(SUPPLIES)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def read_kit(text):
    """Kit subcircuits by name, each as (ports, lines)."""
    cells = {}
    block = None
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if block is not None:
                raise NetlistError(f"subcircuit {block[0]} has no .ends")
            pins = [word for word in words[2:] if "=" not in word]
            block = (words[1], pins, [line])
        elif block is not None:
            block[2].append(line)
            if keyword == ".ends":
                name, pins, lines = block
                cells[name] = (pins, lines)
                block = None
    if block is not None:
        raise NetlistError(f"subcircuit {block[0]} has no .ends")
    return cells


def used_cells(names, kit):
    """The named cells and every kit cell placed inside them, in kit order."""
    wanted, pending = set(), list(names)
    while pending:
        name = pending.pop()
        if name in wanted:
            continue
        if name not in kit:
            raise NetlistError(f"cell {name} is not in the kit's SPICE")
        wanted.add(name)
        for line in kit[name][1][1:-1]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "xX" and words[-1].startswith(PREFIX):
                pending.append(words[-1])
    return [name for name in kit if name in wanted]


def net_names(module):
    """SPICE net name of every bit, from the public names where there is one."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            if net.get("hide_name", 0):
                names[bit] = f"n{bit}"
            else:
                base = re.sub(r"[^A-Za-z0-9_]", "_", name)
                names[bit] = f"{base}{index}" if len(bits) > 1 else base
    return names


def port_bits(module):
    """Net of every subcircuit port, checking the module's ports against them."""
    given = module["ports"]
    expected = set(INPUTS) | {OUTPUT}
    if set(given) != expected:
        raise NetlistError(f"module ports {sorted(given)}, expected {sorted(expected)}")
    for name in INPUTS:
        if given[name]["direction"] != "input" or len(given[name]["bits"]) != 1:
            raise NetlistError(f"port {name} is not a one-bit input")
    if given[OUTPUT]["direction"] != "output" or len(given[OUTPUT]["bits"]) != WIDTH:
        raise NetlistError(f"port {OUTPUT} is not a {WIDTH}-bit output")
    bits = {name: given[name]["bits"][0] for name in INPUTS}
    for index, bit in enumerate(given[OUTPUT]["bits"]):
        bits[f"{OUTPUT}{index}"] = bit
    return bits


def subcircuit(module, kit):
    """Lines of the chevlo_trim subcircuit."""
    names = net_names(module)
    for port, bit in port_bits(module).items():
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is the constant {bit!r}")
        names[bit] = port

    lines = [".subckt " + " ".join([TOP] + ports())]
    for number, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {kind} is not in the kit's SPICE")
        nodes = []
        for pin in kit[kind][0]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"cell {number} ({kind}) pin {pin} is not one bit")
            bit = bits[0]
            if isinstance(bit, str):
                if bit not in CONSTANTS:
                    raise NetlistError(f"cell {number} ({kind}) pin {pin} is {bit!r}")
                nodes.append(CONSTANTS[bit])
            else:
                nodes.append(names[bit])
        lines.append(" ".join([f"xcell{number}"] + nodes + [kind]))
    lines.append(f".ends {TOP}")
    return lines


def write(module, kit_text, kit_path, source):
    kit = read_kit(kit_text)
    body = subcircuit(module, kit)
    cells = used_cells({cell["type"] for cell in module["cells"].values()}, kit)

    rule = "* " + "=" * 76
    lines = [
        rule,
        "* chevlo_trim_cells.sp : trim register as sky130_fd_sc_hd cells",
        rule,
        f"* Generated by trim/cells/spice.py (make trim-cells) from {source},",
        "* synthesised by Yosys onto the kit's tt Liberty. Do not edit.",
        "*",
        f"* {'Port':<16}{'Direction':<11}Function",
    ]
    lines += [f"* {port:<16}{direction:<11}{function}" for port, direction, function in PORT_TABLE]
    lines += [
        "*",
        f"* The cells' subcircuits are copied from {kit_path},",
        "* Copyright 2020 The SkyWater PDK Authors, Apache License 2.0.",
        "",
    ]
    lines += body + [""]
    for name in cells:
        lines += kit[name][1] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="Yosys JSON netlist")
    parser.add_argument("kit", type=Path, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("output", type=Path)
    parser.add_argument("--source", default="trim/rtl/chevlo_trim.sv")
    args = parser.parse_args(argv)

    try:
        design = json.loads(args.netlist.read_text())
        module = design["modules"][TOP]
        text = write(module, args.kit.read_text(), args.kit, args.source)
    except (OSError, KeyError, json.JSONDecodeError, NetlistError) as error:
        sys.exit(f"spice: {error!r}")
    args.output.write_text(text)


if __name__ == "__main__":
    main()
