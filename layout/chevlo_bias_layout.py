#!/usr/bin/env python3
# =============================================================================
# chevlo_bias_layout.py : drawn constant-gm bias, chevlo_bias
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chevlo_layout import (CHANNEL_TOP, GRID, GROUP_GAP, PLAIN, STACK_GAP, STRAP, TRACK,  # noqa: E402
                           Canvas, Channel, bused_nets, draw_stack, finish, read_cell, settle_buses)
from chevlo_resistor import draw_resistor_row, resistor_height, row_width  # noqa: E402

NAME = "chevlo_bias"
PORT_TOP = 1000

# =============================================================================
# Placement
# =============================================================================
# The nfets stack on the left and the pfets on the right, with the buses
# between them. The 1:4 pair is common centroid over three rows, each row
# symmetric about its middle unit of xnunit, and the output copies take the
# row below it in the same orientation. The output cascodes sit beside the
# core's cascodes in one row. The pfet mirror pairs xpleft and xpright as
# ABBA around shared sources, and the READY copy xrdyp takes one end of each
# row. The start pull-down, the injector and the READY nfets sit in the right
# stack just below the start chain, because the wire capacitance of the start
# node and of rdy_sense delays the start: drawn across both stacks, they put
# the extracted start at tt 0.8 us later. The rdy_sense hold-down joins that
# row, and the start kick, a plain pfet on VIN, the READY inverters' row.

LEFT = [
    ("mirror units",  ["dummy xnwide xnunit xnwide xnwide xnunit xnwide xnwide xnunit xnwide dummy",
                       "dummy xnwide xnunit xnwide xnwide xnunit xnwide xnwide xnunit xnwide dummy",
                       "dummy xnwide xnunit xnwide xnwide xnunit xnwide xnwide xnunit xnwide dummy",
                       "dummy xeaptat xeactat xbst xseq xnctat xnvgs dummy"]),
    ("cascodes",      ["dummy xcunit xcwide xcwide xcunit xeacas xbstcas xseqcas xcctat dummy"]),
]

RIGHT = [
    ("pfet mirror",   ["dummy xrdyp xpleft xpright xpright xpleft xpleft xpright xpright xpleft xpleft xpright dummy",
                       "dummy xpright xpleft xpleft xpright xpright xpleft xpleft xpright xpright xpleft xrdyp dummy"]),
    ("start chain",   ["xstart1 xstart2 xstart3 xstart4 xpvgs",
                       "xstart5 xstart6 xstart7 xstart8 xpfollow",
                       "xstart12 xstart11 xstart10 xstart9"]),
    ("start and ready", ["xinject xrdyclr xsense xrdycap xrdyn xrdyb_n xrdy_n"]),
    ("ready inverters", ["xkick xrdyb_p xrdy_p"]),
]

# Resistor rows below both stacks, top down, each with one dummy on either
# side. The bodies lie along x, so that the 250 um string units set the
# block's width and not its height.
RESISTOR_ROWS = [["xrdeg"], ["xrcas"], [f"xrctat{k}" for k in range(1, 11)]]
ROW_GAP = 1500      # poly to poly between rows, two rpm enclosures and rpm.2
TRACK_CLEAR = 1000  # between the two tracks of one unit

# Buses, left to right on the left side and right to left on the right: the
# nets of one stack at its outer side, those of both stacks in the middle.
# VIN ends the list so that no bus serves both sides, where tracks from the
# two stacks would meet at unrelated heights. VSS stands between VIN and the
# cascode buses. The input ramp couples the cascode line, and through xrcas
# the ngate line, up to about 0.5 V, where the start pull-down sinks the
# chain's current, so every femtofarad from VIN to them delays the start.
BUSES = ["wide_source", "wide_drain", "unit_drain", "ea_drain", "boost_drain", "seq_drain", "ctat_drain",
         "IEA", "IBST", "ISEQ",
         "start4", "start8", "ctat_top", "READY", "readyb", "rdy_sense", "start",
         "ngate", "ctat_drive", "ctat_gate", "pgate", "cascode", "VSS", "VIN"]


# =============================================================================
# Drawing
# =============================================================================

def side_bus(buses, net, side):
    found = [bus for bus in buses if bus.net == net and bus.side in (side, "both")]
    if not found:
        sys.exit(f"{NAME}: no {side} bus for {net}, which a resistor needs")
    return found[0]


def terminal(net, x, y, side):
    """A one-track channel along a resistor whose track runs through the head
    at (x, y) to the net's bus on one side, with a via from the head's met1
    up to it."""
    x, y = x // GRID * GRID, y // GRID * GRID
    channel = Channel(y + CHANNEL_TOP + TRACK // 2, [net], PLAIN, side)
    channel.straps.append((x, net, y - 165, STRAP))
    return channel


def apart(buses, nets, ends):
    """Whether the left head's track to its net's left bus ends clear of the
    right head's track to the other net's right bus."""
    left, right = side_bus(buses, nets[0], "left"), side_bus(buses, nets[1], "right")
    reach = max(ends[0].center().x, left.x + left.width // 2)
    start = min(ends[1].center().x, right.x - right.width // 2)
    return reach + TRACK_CLEAR < start


def draw_resistors(canvas, devices, buses, top, middle):
    """Rows of resistors below top, each centred on middle, with bodies along
    x. A unit's two heads take tracks at its own height, the left head's to a
    bus of the left side and the right head's to one of the right side. A
    string's units are joined head to head on met1 at alternating ends, and
    its open ends take tracks to the right side. Dummies are shorted on met1
    and tied to VSS under its left bus. Returns the channels and the lower
    edge."""
    channels, y = [], top
    vss = side_bus(buses, "VSS", "left").x
    for names in RESISTOR_ROWS:
        size = devices[names[0]].size
        height = resistor_height(size["l"])
        y -= row_width(size["w"], len(names), dummies=1)
        left = middle - height // 2 // GRID * GRID
        canvas.trans = db.Trans(db.Trans.R90, left + height, y)
        units, spare = draw_resistor_row(canvas, 0, 0, size["w"], size["l"], len(names), dummies=1)
        trans, canvas.trans = canvas.trans, db.Trans()

        def heads(unit):
            return sorted((db.Box(*unit.bottom).transformed(trans), db.Box(*unit.top).transformed(trans)),
                          key=lambda box: box.center().x)

        for unit in spare:
            channels.append(terminal("VSS", vss, heads(unit)[0].center().y, "left"))
        if len(names) == 1:
            nets, ends = devices[names[0]].nets[:2], heads(units[0])
            if not apart(buses, nets, ends):
                nets = nets[::-1]
            if not apart(buses, nets, ends):
                sys.exit(f"{NAME}: the tracks of {names[0]} would overlap")
            for box, net, side in zip(ends, nets, ("left", "right")):
                channels.append(terminal(net, box.center().x, box.center().y, side))
        else:
            for k, (lower, upper) in enumerate(zip(units, units[1:])):
                end = 1 if k % 2 else 0
                a, b = heads(lower)[end], heads(upper)[end]
                canvas.box("met1", min(a.left, b.left), min(a.bottom, b.bottom), max(a.right, b.right),
                           max(a.top, b.top))
            first, last = devices[names[0]].nets[0], devices[names[-1]].nets[1]
            for unit, net in ((units[0], first), (units[-1], last)):
                box = heads(unit)[1]
                channels.append(terminal(net, box.center().x, box.center().y, "right"))
        y -= ROW_GAP
    return channels, y


def draw():
    ports, devices = read_cell(NAME)
    placed = {word for _, texts in [*LEFT, *RIGHT] for text in texts for word in text.split() if word != "dummy"}
    placed |= {name for names in RESISTOR_ROWS for name in names}
    if placed != set(devices):
        sys.exit(f"{NAME}: placed {sorted(placed ^ set(devices))} differ from the netlist")

    # The first pass only finds the buses and the nets to join.
    span, joined, found = 0, [], None
    for _ in range(2):
        canvas, channels, top = Canvas(NAME), [], 0
        bus_left = -span // 2 // GRID * GRID
        if joined:
            link = Channel(top, joined, PLAIN)
            channels.append(link)
            top -= link.height + GROUP_GAP
        low = min(draw_stack(canvas, devices, LEFT, top, channels, bus_left - STACK_GAP, "right", PLAIN, "left"),
                  draw_stack(canvas, devices, RIGHT, top, channels, bus_left + span + STACK_GAP, "left", PLAIN,
                             "right"))
        sides, buses, found, span = settle_buses(NAME, channels, ports, BUSES, bus_left, PLAIN, found)
        if not joined:
            joined = [bus.net for bus in buses if bus.side == "left" and sides[bus.net] == {"left", "right"}]

    box = canvas.cell.bbox()
    middle = (box.left + box.right) // 2 // GRID * GRID
    resistors, _ = draw_resistors(canvas, devices, buses, low - GROUP_GAP, middle)
    channels += resistors
    if bused_nets(channels, ports) != sides:
        sys.exit(f"{NAME}: the resistors need buses that the stacks do not have")

    # Every port bus runs up to one line above the stacks, where it is labelled.
    labelled = {}
    for bus in buses:
        labelled.setdefault(bus.net, bus)
    landings = [((bus.net, bus.side), PORT_TOP - 1450, PORT_TOP - 650) for net, bus in labelled.items() if net in ports]
    finish(canvas, channels, ports, buses, landings)
    canvas.save()


if __name__ == "__main__":
    draw()
