#!/usr/bin/env python3
# =============================================================================
# chevlo_pass_layout.py : drawn pass array and sequencer, chevlo_pass
# =============================================================================

import sys

import klayout.db as db

from chevlo_layout import (BUS, BUS_PITCH, GROUP_GAP, LAYERS, LABEL, MIM_EXIT, MIM_PLATE, PIN, PLAIN, SIDE_CLEAR,
                           Bus, Canvas, Routing, bused_nets, draw_group, finish, place_buses, read_cell, snap)

NAME = "chevlo_pass"

# =============================================================================
# Placement
# =============================================================================
# Each segment is one row of its 10 fingers in its own n-well and ring, with
# its two sense fingers in the middle of the row between dummies of their own
# width. Beside each switched segment stand its gate switch and pull-up, and
# beside those its sequencer step. Segment 0 has the range input, starving
# reference and tail select in place of a step, and the gate line in place of
# a switch. A row takes 16 units at most, so the step's ramps and its
# outputs have rows of their own. Each output row ends with the device that
# CLOSEB drives, which puts CLOSEB's gate track beside releaseb's rather than
# beside early, LATE or a RANGE net.

SEGMENT = [("segment", ["dummy xseg dummy dummy xsenset dummy xsensef dummy dummy xseg dummy"])]

SWITCH = [("gate switch n", ["xtgn"]),
          ("gate switch p", ["xtgp xpullup"])]

STEP = [("step p", ["xslow_ps xskew_ps xslow_pa xslow_pr xslow_pb xearly_p xskew_pr xskew_p xlate_p",
                    "xclose_ps xclose_pr xcloseb_pa xcloseb_pb xreleaseb_pa xreleaseb_pb xrelease_p xclose_p"]),
        ("step n", ["xslow_ns xskew_ns xslow_na xslow_nr xslow_nb xearly_n xskew_n xskew_nr xlate_n",
                    "xcloseb_ns xcloseb_nr xcloseb_nb xcloseb_na xreleaseb_na xreleaseb_nb xrelease_n xclose_n"])]

CONTROL = [("control p", ["xiseq xnbias_p xlastskew_ps "
                          "xrangeb_p xrangebuf_p xlastskew_p xlastoff_p xtailb_pa xtailb_pb xtailhi_p"]),
           ("control n", ["xnbias_n "
                          "xrangeb_n xrangebuf_n xlastskew_n xlastoff_n xtailb_na xtailb_nb xtailhi_n"])]

# The segment's outer buses carry the array current to the straps on its
# left side, and the switch's segment gate faces the segment.
SEGMENT_BUSES = ["VOUT", "VIN", "SNST", "SNSF", "segment_gate"]
SWITCH_BUSES = ["segment_gate", "GATE", "VIN", "VSS", "CLOSE", "CLOSEB", "RELEASE"]

# The steps and the control stand in one column with their shared nets at
# the same places, so that those buses join straight through, the control's
# rangebuf and rangeb in the places of RANGE and RANGEB. LATE sits between
# BELOW and ABOVE, so that its jogs to the steps on either side never cross.
# The skew bus keeps releaseb between it and early, because early's fall after
# a turn inside the break-before-make gap kicks the held skew node toward
# LATE's threshold. CLOSE and CLOSEB are starved while they close and can
# float while RANGE is low, so place 9 stays empty to keep ABOVE off CLOSE,
# and CLOSEB has RELEASE beside it, which is steady whenever CLOSEB floats.
STEP_SLOTS = {"VIN": 0, "VSS": 1, "ISEQ": 2, "NBIAS": 3, "RANGE": 4, "RANGEB": 5, "BELOW": 6, "LATE": 7,
              "ABOVE": 8, "CLOSE": 10, "CLOSEB": 11, "RELEASE": 12, "early": 13, "slow": 14, "releaseb": 15,
              "skew": 16}
CONTROL_SLOTS = {"VIN": 0, "VSS": 1, "ISEQ": 2, "nbias": 3, "rangebuf": 4, "rangeb": 5}
JOINED_SLOTS = (0, 1, 2, 3, 4, 5)

SEGMENT_ROUTING = Routing(wide=frozenset({"VIN", "VOUT"}))

# --- Floorplan in nm -----------------------------------------------------------------
COLUMN_GAP  = 2000
ROW_GAP     = 2000
PORT_DROP   = 3000    # array bottom to the port pins
PORT_PIN    = 800
STRAP_WIDE  = 4000    # VIN and VOUT straps on met4
STRAP_GAP   = 1000
STUB        = 2000    # VIN and VOUT stub height at each segment
LINK        = 600     # met4 link between cells
CLEAR4      = 300
VIA3        = 200
VIA3_PITCH  = 400
CHAIN       = 400     # met3 jogs of the sequencer chain
CHAIN_CLEAR = 400     # jog to the bus ends beside it


# =============================================================================
# Cells
# =============================================================================

def child(top, name):
    """A canvas on a new cell of the top cell's layout."""
    canvas = Canvas.__new__(Canvas)
    canvas.layout, canvas.layers, canvas.trans = top.layout, top.layers, db.Trans()
    canvas.cell = top.layout.create_cell(name)
    return canvas


def slotted_buses(sides, slots, left):
    """Buses at fixed places, the nets without one after the last place."""
    free = [net for net in sides if net not in slots]
    first = max(slots.values()) + 1
    places = {net: slot for net, slot in slots.items() if net in sides}
    places.update({net: first + k for k, net in enumerate(free)})
    return sorted((Bus(net, left + slot * BUS_PITCH + BUS // 2, BUS, "both") for net, slot in places.items()),
                  key=lambda bus: bus.x)


def draw_block(canvas, devices, groups, ports, bus_left, order=(), slots=None, mims=(), routing=PLAIN):
    """Groups stacked from y = 0 down with the buses over them, and the MIMs
    in a row beyond the buses, smallest first. Every bus runs the cell's
    full height so that the top cell may join or reach it anywhere. The cell
    carries no labels, because a label in a cell placed seven times would
    name seven nets. Returns the buses by net and the cell's box."""
    placed = [word for _, texts in groups for text in texts for word in text.split() if word != "dummy"]
    if sorted(set(placed) | set(mims)) != sorted(devices):
        sys.exit(f"{canvas.cell.name}: placed {sorted((set(placed) | set(mims)) ^ set(devices))} differ")
    channels, top = [], 0
    for group, texts in groups:
        top, _ = draw_group(canvas, devices, group, texts, top, channels, routing=routing)
        top -= GROUP_GAP
    sides = bused_nets(channels, ports)
    buses = slotted_buses(sides, slots, bus_left) if slots else place_buses(sides, order, bus_left, routing)

    x0 = max(buses[-1].x + buses[-1].width // 2, canvas.cell.bbox().right) + SIDE_CLEAR + MIM_PLATE
    below = None
    for name in sorted(mims, key=lambda name: devices[name].size["w"]):
        right, below = draw_mim(canvas, devices[name], {bus.net: bus for bus in buses}, x0, -MIM_PLATE, below)
        x0 = right + SIDE_CLEAR + MIM_PLATE
    finish(canvas, channels, ports, buses)

    for number, _ in LAYERS.values():
        for datatype in (PIN, LABEL):
            index = canvas.layout.find_layer(number, datatype)
            if index is not None:
                canvas.cell.shapes(index).clear()
    box = canvas.cell.bbox()
    for bus in buses:
        canvas.box("met3", bus.x - bus.width // 2, box.bottom, bus.x + bus.width // 2, box.top)
    return {bus.net: bus for bus in buses}, box


def draw_mim(canvas, device, buses, x0, y1, below=None):
    """One MIM with its upper left corner at (x0, y1), right of the buses. The
    top plate's met4 strap runs left to its bus across the plate's middle, or
    lower where the straps of the MIM before it (ending above `below`) pass,
    and the bottom plate's from a via3 pad on the plate's extension below it.
    Returns the right edge of the plate and the lowest strap's lower edge."""
    top_net, bottom_net = device.nets[:2]
    w, l = snap(device.size["w"]), snap(device.size["l"])
    x1, y0 = x0 + w, y1 - l
    middle = (y0 + y1) // 2
    if below is not None:
        middle = min(middle, below - CLEAR4 - LINK // 2 - 100)
    if middle - LINK // 2 < y0 + 500:
        sys.exit(f"{device.name}: no room on the plate for its strap below the straps before it")
    canvas.box("capm", x0, y0, x1, y1)
    canvas.box("met4", x0, y0, x1, y1)
    for x in range(x0 + 500, x1 - 600, 1500):
        for y in range(y0 + 500, y1 - 600, 1500):
            canvas.box("via3", x, y, x + 200, y + 200)
    low = y0 - MIM_PLATE - MIM_EXIT
    canvas.box("met3", x0 - MIM_PLATE, low, x1 + MIM_PLATE, y1 + MIM_PLATE)

    for net, y, right in ((top_net, middle, x0 + w // 2), (bottom_net, low + 600, x0 + 1000)):
        bus = buses[net]
        canvas.box("met4", bus.x - bus.width // 2, y - LINK // 2, right, y + LINK // 2)
        canvas.cuts("via3", bus.x - bus.width // 2, y - LINK // 2, bus.x + bus.width // 2, y + LINK // 2,
                    VIA3, VIA3_PITCH, 100, 100)
    canvas.cuts("via3", x0, low + 300, x0 + 1000, low + 900, VIA3, VIA3_PITCH, 100, 100)
    return x1 + MIM_PLATE, low + 600 - LINK // 2


# =============================================================================
# Top-level wiring
# =============================================================================

class Wiring:
    """met4 links over the placed cells, each at the highest free height of
    its band, and met3 joins. A link keeps clear of the MIMs as well."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.met4 = db.Region(canvas.cell.begin_shapes_rec(canvas.layers["met4"]))
        self.met4.insert(db.Region(canvas.cell.begin_shapes_rec(canvas.layers["capm"])).sized(SIDE_CLEAR))

    def via3s(self, x0, y0, x1, y1):
        self.canvas.cuts("via3", x0, y0, x1, y1, VIA3, VIA3_PITCH, 100, 100)

    def free_y(self, x0, x1, low, high, height):
        for y in range(high - height // 2, low + height // 2, -100):
            probe = db.Box(x0 - CLEAR4, y - height // 2 - CLEAR4, x1 + CLEAR4, y + height // 2 + CLEAR4)
            if self.met4.interacting(db.Region(probe)).is_empty():
                return y
        sys.exit(f"no free met4 height between {low} and {high} for x {x0} to {x1}")

    def link(self, landings, low, high, height=LINK, start=None):
        """One met4 strap across landings (x, width) with via3 onto each bus.
        start extends the strap to the left without a via there."""
        x0 = min(x - width // 2 for x, width in landings) if start is None else start
        x1 = max(x + width // 2 for x, width in landings)
        y = self.free_y(x0, x1, low, high, height)
        box = db.Box(x0, y - height // 2, x1, y + height // 2)
        self.canvas.box("met4", box.left, box.bottom, box.right, box.top)
        self.met4.insert(box)
        for x, width in landings:
            self.via3s(x - width // 2, box.bottom, x + width // 2, box.top)
        return y

    def met3(self, x0, y0, x1, y1):
        self.canvas.box("met3", x0, y0, x1, y1)


def at(bus, origin):
    return origin + bus.x, bus.width


# =============================================================================
# Drawing
# =============================================================================

def draw():
    _, top_devices = read_cell(NAME)
    _, segment_devices = read_cell("chevlo_pass_segment", NAME)
    step_ports, step_devices = read_cell("chevlo_pass_step", NAME)
    top = Canvas(NAME)

    # cells
    fingers = child(top, "chevlo_pass_fingers")
    unit = {name: segment_devices[name] for name in ("xseg", "xsenset", "xsensef")}
    segment_buses, segment_box = draw_block(fingers, unit, SEGMENT, SEGMENT_BUSES, 2000, SEGMENT_BUSES,
                                            routing=SEGMENT_ROUTING)
    switch = child(top, "chevlo_pass_switch")
    switch_devices = {name: segment_devices[name] for name in ("xtgn", "xtgp", "xpullup")}
    switch_buses, switch_box = draw_block(switch, switch_devices, SWITCH, SWITCH_BUSES, 1000, SWITCH_BUSES)
    step = child(top, "chevlo_pass_step")
    step_buses, step_box = draw_block(step, step_devices, STEP, step_ports, 1000, slots=STEP_SLOTS,
                                      mims=("xslow_c", "xskew_c"))
    control = child(top, "chevlo_pass_control")
    control_devices = {name: device for name, device in top_devices.items()
                       if name not in ("xseg0", "xsenset0", "xsensef0")}
    control_ports = ["VIN", "VSS", "ISEQ", "nbias", "RANGE", "rangebuf", "rangeb", "release1", "TAILHI"]
    control_buses, control_box = draw_block(control, control_devices, CONTROL, control_ports, 1000,
                                            slots=CONTROL_SLOTS, mims=("xlastskew_c",))

    # floorplan
    unit_x = -segment_box.left
    switch_x = unit_x + segment_box.right + COLUMN_GAP - switch_box.left
    step_x = switch_x + switch_box.right + COLUMN_GAP - min(step_box.left, control_box.left)
    pitch = max(segment_box.height(), switch_box.height(), step_box.height()) + ROW_GAP
    row0 = max(segment_box.height(), control_box.height()) + ROW_GAP
    bottoms = [0] + [row0 + (k - 1) * pitch for k in range(1, 8)]

    def place(canvas, box, x, y):
        top.cell.insert(db.CellInstArray(canvas.cell.cell_index(), db.Trans(x, y - box.bottom)))
        return x, y, y + box.height()

    segments = [place(fingers, segment_box, unit_x, y) for y in bottoms]
    switches = [None] + [place(switch, switch_box, switch_x, y) for y in bottoms[1:]]
    column = [place(control, control_box, step_x, 0)] + [place(step, step_box, step_x, y) for y in bottoms[1:]]
    wiring = Wiring(top)
    floor, ceiling = -PORT_DROP, bottoms[-1] + pitch - ROW_GAP

    # VIN and VOUT straps along the left side
    vout_strap = (-STRAP_GAP - 2 * STRAP_WIDE - STRAP_GAP, -STRAP_GAP - STRAP_WIDE - STRAP_GAP)
    vin_strap = (-STRAP_GAP - STRAP_WIDE, -STRAP_GAP)
    for x0, x1 in (vout_strap, vin_strap):
        top.box("met4", x0, floor, x1, ceiling)
    top.label("met4", "VOUT", vout_strap[0], floor, vout_strap[1], floor + STRAP_WIDE)
    top.label("met4", "VIN", vin_strap[0], floor, vin_strap[1], floor + STRAP_WIDE)

    # segment column joins
    for net in ("VIN", "VOUT", "SNST", "SNSF"):
        bus = segment_buses[net]
        x, width = at(bus, unit_x)
        wiring.met3(x - width // 2, segments[0][1], x + width // 2, segments[-1][2])
    for net in ("SNST", "SNSF"):
        x, width = at(segment_buses[net], unit_x)
        wiring.met3(x - width // 2, floor, x + width // 2, segments[0][1])
        top.label("met3", net, x - width // 2, floor, x + width // 2, floor + PORT_PIN)

    # VOUT stubs on met3 under the VIN strap, VIN links on met4 to every column
    vout_x, vout_width = at(segment_buses["VOUT"], unit_x)
    vin_x, vin_width = at(segment_buses["VIN"], unit_x)
    for k, (_, low, high) in enumerate(segments):
        y = (low + high) // 2
        wiring.met3(vout_strap[0], y - STUB // 2, vout_x + vout_width // 2, y + STUB // 2)
        wiring.via3s(vout_strap[0], y - STUB // 2, vout_strap[1], y + STUB // 2)
        landings = [(vin_x, vin_width), at((step_buses if k else control_buses)["VIN"], step_x)]
        if k == 1:
            landings.append(at(step_buses["BELOW"], step_x))
        if k:
            landings.append(at(switch_buses["VIN"], switch_x))
            high = min(high, switches[k][2], column[k][2])
        else:
            high = min(high, column[0][2])
        wiring.link(landings, low, high, STUB, start=vin_strap[0])

    # gate switch column
    for net in ("GATE", "VIN", "VSS"):
        x, width = at(switch_buses[net], switch_x)
        wiring.met3(x - width // 2, floor if net == "GATE" else switches[1][1], x + width // 2, switches[-1][2])
    gate_x, gate_width = at(switch_buses["GATE"], switch_x)
    top.label("met3", "GATE", gate_x - gate_width // 2, floor, gate_x + gate_width // 2, floor + PORT_PIN)
    wiring.link([at(segment_buses["segment_gate"], unit_x), (gate_x, gate_width)], segments[0][1], segments[0][2])
    for k in range(1, 8):
        low = bottoms[k]
        wiring.link([at(segment_buses["segment_gate"], unit_x), at(switch_buses["segment_gate"], switch_x)],
                    low, min(segments[k][2], switches[k][2]))
        for net in ("CLOSE", "CLOSEB", "RELEASE", "VSS"):
            landings = [at(switch_buses[net], switch_x), at(step_buses[net], step_x)]
            if net == "VSS" and k == 7:
                landings.append(at(step_buses["ABOVE"], step_x))
            wiring.link(landings, low, min(switches[k][2], column[k][2]))

    # step column joins and the chain
    for slot in JOINED_SLOTS:
        x = step_x + 1000 + slot * BUS_PITCH + BUS // 2
        wiring.met3(x - BUS // 2, column[0][1], x + BUS // 2, column[-1][2])
    below_x, late_x, above_x = (step_x + step_buses[net].x for net in ("BELOW", "LATE", "ABOVE"))
    for lower, upper in zip(column[1:], column[2:]):
        rise = lower[2] + CHAIN_CLEAR + CHAIN // 2
        fall = upper[1] - CHAIN_CLEAR - CHAIN // 2
        wiring.met3(late_x - BUS // 2, lower[2], late_x + BUS // 2, rise + CHAIN // 2)
        wiring.met3(below_x - BUS // 2, rise - CHAIN // 2, late_x + BUS // 2, rise + CHAIN // 2)
        wiring.met3(below_x - BUS // 2, rise - CHAIN // 2, below_x + BUS // 2, upper[1])
        wiring.met3(late_x - BUS // 2, fall - CHAIN // 2, late_x + BUS // 2, upper[1])
        wiring.met3(late_x - BUS // 2, fall - CHAIN // 2, above_x + BUS // 2, fall + CHAIN // 2)
        wiring.met3(above_x - BUS // 2, lower[2], above_x + BUS // 2, fall + CHAIN // 2)

    # release1 down to the tail select
    release_x = step_x + step_buses["RELEASE"].x
    hold_x = step_x + control_buses["release1"].x
    middle = (column[0][2] + column[1][1]) // 2
    wiring.met3(release_x - BUS // 2, middle - CHAIN // 2, release_x + BUS // 2, column[1][1])
    wiring.met3(min(hold_x, release_x) - BUS // 2, middle - CHAIN // 2, max(hold_x, release_x) + BUS // 2,
                middle + CHAIN // 2)
    wiring.met3(hold_x - BUS // 2, column[0][2], hold_x + BUS // 2, middle + CHAIN // 2)

    # control ports down to the pins
    for net in ("VSS", "ISEQ", "RANGE", "TAILHI"):
        x, width = at(control_buses[net], step_x)
        wiring.met3(x - width // 2, floor, x + width // 2, column[0][1])
        top.label("met3", net, x - width // 2, floor, x + width // 2, floor + PORT_PIN)

    top.save()


if __name__ == "__main__":
    draw()
