#!/usr/bin/env python3
# =============================================================================
# chevlo_layout.py : drawn core, chevlo_ea and chevlo_comp
# =============================================================================

import itertools
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# --- Layers --------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20),  "tap": (65, 44),   "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20),   "nsdm": (93, 44),  "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20),    "mcon": (67, 44),  "met1": (68, 20),
    "via": (68, 44),   "met2": (69, 20),  "via2": (69, 44),  "met3": (70, 20),
    "capm": (89, 44),  "via3": (70, 44),  "met4": (71, 20),
    "polyres": (66, 13), "rpm": (86, 20),
}
PIN, LABEL = 16, 5

# --- Rules in nm, with a little margin over the kit's ------------------------------
GRID        = 5
SD          = 300     # shared source/drain strip, 55 nm contact to gate
SD_END      = 290     # outer strip of a diffusion run
DIFF_GAP    = 300
POLY_END    = 130
CONT        = 170
CONT_PITCH  = 360
CONT_EDGE   = 60
PAD_LICON   = (-470, -300)  # gate contact below the diffusion
PAD_POLY    = (-550, -200)
PAD_LI      = (-600, -220)
PAD_MET1    = -240
PAD_HALF    = 135
IMPLANT     = 125
RING_TAP    = 410
RING_IN_SD  = 600     # ring to diffusion on the source/drain side
RING_IN_PAD = 1000    # ring to diffusion on the gate side
RING_IN_X   = 600
NWELL_OVER  = 180
LVTN_OVER   = 180
STRAP       = 260
TRACK       = 300
TRACK_PITCH = 500
CHANNEL_TOP = 300
BUS         = 400
BUS_PITCH   = 800
GROUP_GAP   = 500
STACK_GAP   = 1000    # stack to the nearest bus

# --- Wide and quiet nets -----------------------------------------------------------
WIDE_TRACK  = 1000
WIDE_BUS    = 2000
WIDE_STRAP  = 1000
QUIET_TRACK = 600     # track to track beside a quiet track
QUIET_BREAK = 1000    # diffusion break beside a quiet strip
QUIET_BUS   = 1200    # bus to bus beside a quiet bus
VIA         = 150
VIA_PITCH   = 320
VIA2        = 200
VIA2_PITCH  = 400

# --- MIM array ---------------------------------------------------------------------
MIM_GAP     = 3000    # capm to capm; capm.11 wants 1.34 um to foreign met3
MIM_PLATE   = 300     # met3 beyond capm
MIM_DUMMY   = 4000    # depth of a ring dummy
MIM_EXIT    = 1200    # plate extension that holds the bottom-plate via2
MIM_LANDING = 2500    # below the last capm, for the top-plate via stack
MIM_CHANNEL = 1600    # landing to the channel below it, clear of the bus tops


def snap(value_um):
    return int(round(value_um * 1000 / GRID)) * GRID


# =============================================================================
# Netlist
# =============================================================================

@dataclass
class Device:
    name: str
    nets: list
    model: str
    size: dict

    @property
    def fingers(self):
        return int(self.size.get("nf", 1)) * int(self.size.get("m", 1))

    @property
    def finger_width(self):
        return snap(self.size["w"] / self.size.get("nf", 1))

    @property
    def length(self):
        return snap(self.size["l"])


def read_cell(name, source=None):
    """Ports and devices of the cell's .subckt in ip/ (in ip/SOURCE.sp for a
    subcircuit of another cell), sizes in um. Instances of subcircuits are
    left to the caller."""
    text = (ROOT / "ip" / f"{source or name}.sp").read_text()
    text = re.sub(r"\n\+", " ", re.sub(r"(?m)^\s*\*.*$", "", text))
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    ports, devices = body[1].split(), {}
    for line in body[2].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        at = next((i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if at is None:
            continue
        size = {key.lower(): float(value) for key, value in (word.split("=") for word in words[at + 1:])}
        devices[words[0].lower()] = Device(words[0].lower(), words[1:at], words[at][14:], size)
    return ports, devices


# =============================================================================
# Drawing
# =============================================================================

class Canvas:
    """One flat cell. Rows are drawn in their own coordinates through a transform."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.trans = db.Trans()

    def box(self, layer, x0, y0, x1, y1):
        shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)).transformed(self.trans)
        self.cell.shapes(self.layers[layer]).insert(shape)

    def cut(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def cuts(self, layer, x0, y0, x1, y1, size, pitch, edge_x, edge_y):
        """An array of cuts centred in a box, at least one."""
        for x in contacts_along(x0, x1, size, pitch, edge_x):
            for y in contacts_along(y0, y1, size, pitch, edge_y):
                self.box(layer, x, y, x + size, y + size)

    def label(self, metal, text, x0, y0, x1, y1):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, PIN)).insert(db.Box(x0, y0, x1, y1))
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.Text(text, db.Trans((x0 + x1) // 2, (y0 + y1) // 2)))

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))

    def save(self):
        """Writes build/layout/CELL.gds and prints the cell's size."""
        path = OUT / f"{self.cell.name}.gds"
        self.write(path)
        box = self.cell.dbbox()
        print(f"{self.cell.name}: {box.width():.1f} x {box.height():.1f} um, wrote {path.relative_to(ROOT)}")


def contacts_along(low, high, size=CONT, pitch=CONT_PITCH, edge=CONT_EDGE):
    """Lower edges of a centred column of cuts between low and high."""
    count = max(1, (high - low - 2 * edge - size) // pitch + 1)
    span = (count - 1) * pitch + size
    start = low + (high - low - span) // 2 // GRID * GRID
    return [start + k * pitch for k in range(count)]


# =============================================================================
# Transistor rows
# =============================================================================

@dataclass
class Unit:
    device: Device      # None for a dummy
    count: int
    width: int
    length: int
    drain: str
    source: str
    gate: str


@dataclass
class Row:
    """A row drawn with its diffusion from y = 0 up, gate contacts below."""
    strips: list = field(default_factory=list)   # (x centre, net, height)
    gates: list = field(default_factory=list)    # (x left, length, net, height)
    runs: list = field(default_factory=list)     # (x0, x1, height)
    width: int = 0
    height: int = 0


def shares(device, places):
    """Fingers at each place of a device. Fingers of an m > 1 device that do not
    split evenly go one more to each of the first places."""
    share, left = divmod(device.fingers, places)
    if left and int(device.size.get("m", 1)) == 1:
        sys.exit(f"{device.name}: {device.fingers} fingers do not split over {places} places")
    return [share + (k < left) for k in range(places)]


def units_of(text, devices, counts, body):
    """The units of one row. Each mention of a device takes the next of its shares."""
    units = []
    for word in text.split():
        if word == "dummy":
            units.append(Unit(None, 1, 0, 0, body, body, body))
            continue
        device = devices[word]
        drain, gate, source, _ = device.nets
        units.append(Unit(device, counts[word].pop(0), device.finger_width, device.length, drain, source, gate))
    real = [(at, unit) for at, unit in enumerate(units) if unit.device]
    for at, unit in enumerate(units):
        if unit.device is None:
            near = min(real, key=lambda pair: abs(pair[0] - at))[1]
            unit.width, unit.length = near.width, near.length
    return units


def arrange(units, quiet=frozenset()):
    """Which units are flipped (drain to the left), and where the diffusion
    breaks. Fewest strips of two quiet nets facing each other across a break
    win, then fewest breaks, then mirror symmetry, then fewest flips."""
    free = [at for at, unit in enumerate(units) if unit.device]
    if len(free) > 16:
        sys.exit("a row of more than 16 units: split it")
    best = None
    for flips in itertools.product((0, 1), repeat=len(free)):
        flipped = dict(zip(free, flips))
        ends = []
        for at, unit in enumerate(units):
            first, second = (unit.source, unit.drain) if not flipped.get(at) else (unit.drain, unit.source)
            ends.append((first, first if unit.count % 2 == 0 else second))
        breaks = [ends[at][1] != ends[at + 1][0] or units[at].width != units[at + 1].width for at in range(len(units) - 1)]
        facing = sum(cut and ends[at][1] != ends[at + 1][0] and {ends[at][1], ends[at + 1][0]} <= quiet
                     for at, cut in enumerate(breaks))
        score = (facing, sum(breaks), sum(a != b for a, b in zip(breaks, reversed(breaks))), sum(flips))
        if best is None or score < best[0]:
            best = (score, breaks + [True], flipped)
    return best[1], best[2]


def build_row(units, quiet=frozenset()):
    breaks, flipped = arrange(units, quiet)
    starts = [unit.drain if flipped.get(at) else unit.source for at, unit in enumerate(units)] + [None]
    row, x, start = Row(), 0, True
    for at, unit in enumerate(units):
        first, second = (unit.source, unit.drain) if not flipped.get(at) else (unit.drain, unit.source)
        for finger in range(unit.count):
            left, right = (first, second) if finger % 2 == 0 else (second, first)
            if start:
                run_start = x
                row.strips.append((x + SD_END // 2, left, unit.width))
                x += SD_END
                start = False
            row.gates.append((x, unit.length, unit.gate, unit.width))
            x += unit.length
            last = finger == unit.count - 1
            if last and breaks[at]:
                row.strips.append((x + SD_END // 2, right, unit.width))
                x += SD_END
                row.runs.append((run_start, x, unit.width))
                gap = QUIET_BREAK if {right, starts[at + 1]} & quiet else DIFF_GAP
                x += gap
                start = True
            else:
                row.strips.append((x + SD // 2, right, unit.width))
                x += SD
    row.width = x - gap
    row.height = max(unit.width for unit in units)
    return row


def draw_row(canvas, row, pfet):
    """Diffusion, poly, contacts and li of a row, in row coordinates."""
    for x0, x1, height in row.runs:
        canvas.box("diff", x0, 0, x1, height)
    canvas.box("psdm" if pfet else "nsdm", -IMPLANT, -IMPLANT, row.width + IMPLANT, row.height + IMPLANT)

    for x0, length, _, height in row.gates:
        centre = x0 + length // 2
        canvas.box("poly", x0, PAD_POLY[1] if length < 2 * PAD_HALF else PAD_POLY[0], x0 + length, height + POLY_END)
        if length < 2 * PAD_HALF:
            canvas.box("poly", centre - PAD_HALF, PAD_POLY[0], centre + PAD_HALF, PAD_POLY[1])
        canvas.box("licon", centre - CONT // 2, PAD_LICON[0], centre + CONT // 2, PAD_LICON[1])
        canvas.box("mcon", centre - CONT // 2, PAD_LICON[0], centre + CONT // 2, PAD_LICON[1])
        canvas.box("li", centre - CONT // 2, PAD_LI[0], centre + CONT // 2, PAD_LI[1])
    centres = [x0 + length // 2 for x0, length, _, _ in row.gates]
    canvas.box("npc", centres[0] - CONT // 2 - 100, PAD_LICON[0] - 100, centres[-1] + CONT // 2 + 100, PAD_LICON[1] + 100)

    for centre, _, height in row.strips:
        cuts = contacts_along(0, height)
        for y in cuts:
            canvas.box("licon", centre - CONT // 2, y, centre + CONT // 2, y + CONT)
            canvas.box("mcon", centre - CONT // 2, y, centre + CONT // 2, y + CONT)
        canvas.box("li", centre - CONT // 2, min(cuts[0] - 80, 0), centre + CONT // 2, max(cuts[-1] + CONT + 80, height))


def strip_bottom(height):
    return contacts_along(0, height)[0] - 60


# =============================================================================
# Channels, buses and ports
# =============================================================================

@dataclass(frozen=True)
class Routing:
    """Nets drawn wide, and quiet nets that keep their distance from the others."""
    wide: frozenset = frozenset()
    quiet: frozenset = frozenset()

    def track(self, net):
        return WIDE_TRACK if net in self.wide else TRACK

    def bus(self, net):
        return WIDE_BUS if net in self.wide else BUS

    def strap(self, net):
        return WIDE_STRAP if net in self.wide else STRAP

    def track_gap(self, upper, lower):
        return QUIET_TRACK if {upper, lower} & self.quiet else TRACK_PITCH - TRACK

    def bus_gap(self, left, right):
        return QUIET_BUS if {left, right} & self.quiet else BUS_PITCH - BUS


PLAIN = Routing()


@dataclass
class Channel:
    """met2 tracks, one a net, reached by met1 straps from above or below. A
    channel of a stack reaches only the buses on its own side."""
    top: int
    nets: list
    routing: Routing = PLAIN
    side: str = None
    straps: list = field(default_factory=list)   # (x, net, y of the strap's far end, width)

    def offsets(self):
        """Depth of each track's upper edge below the top, and the channel's height."""
        depth, found = CHANNEL_TOP, {}
        for upper, lower in zip(self.nets, self.nets[1:] + [None]):
            found[upper] = depth
            depth += self.routing.track(upper) + self.routing.track_gap(upper, lower)
        return found, depth

    @property
    def height(self):
        return self.offsets()[1]

    def track(self, net):
        top = self.top - self.offsets()[0][net]
        return top - self.routing.track(net), top


@dataclass
class Bus:
    net: str
    x: int
    width: int
    side: str           # left, right or both


def bused_nets(channels, ports):
    """Nets that need a bus, each with the stack sides it serves."""
    seen = {}
    for channel in channels:
        for net in channel.nets:
            seen.setdefault(net, []).append(channel)
    missing = [port for port in ports if port not in seen]
    if missing:
        sys.exit(f"ports with nothing drawn on them: {' '.join(missing)}")
    sides = {}
    for net, found in seen.items():
        if len(found) > 1 or net in ports:
            sides[net] = {channel.side for channel in found} - {None} or {"left"}
    return sides


def place_buses(sides, order, left, routing):
    """Buses of the left side in the given order, then those of the right side in
    the reverse order. A net last on the left and first on the right has one bus."""
    ranked = [net for net in order if net in sides] + [net for net in sides if net not in order]
    lefts = [net for net in ranked if "left" in sides[net]]
    rights = [net for net in reversed(ranked) if "right" in sides[net]]
    places = [(net, "left") for net in lefts] + [(net, "right") for net in rights]
    if lefts and rights and lefts[-1] == rights[0]:
        places[len(lefts) - 1:len(lefts) + 1] = [(lefts[-1], "both")]
    buses, x = [], left
    for (net, side), (after, _) in zip(places, places[1:] + [(None, None)]):
        width = routing.bus(net)
        buses.append(Bus(net, x + width // 2, width, side))
        x += width + routing.bus_gap(net, after)
    return buses


def settle_buses(name, channels, ports, order, left, routing, found):
    """The buses of one pass of a cell drawn in two, with their span. The second
    pass must find the buses of the first."""
    sides = bused_nets(channels, ports)
    buses = place_buses(sides, order, left, routing)
    placed = [(bus.net, bus.side) for bus in buses]
    if found and found != placed:
        sys.exit(f"{name}: the buses moved between the two passes")
    return sides, buses, placed, buses[-1].x + buses[-1].width // 2 - left


def reached(buses, channel, net):
    return [bus for bus in buses if bus.net == net and (channel.side is None or bus.side in (channel.side, "both"))]


def finish(canvas, channels, ports, buses, landings=()):
    """Straps, tracks and the met3 buses that join a net's tracks and landings, ports
    labelled at the top of their first bus. The buses use no layer of the devices."""
    spans = {}
    for key, low, high in landings:
        spans.setdefault(key, []).append((low, high))
    for channel in channels:
        for net in channel.nets:
            low, high = channel.track(net)
            centre = (low + high) // 2
            ends = []
            for x, _, end, width in (strap for strap in channel.straps if strap[1] == net):
                reach = centre + 165 if end < centre else centre - 165
                canvas.box("met1", x - width // 2, end, x + width // 2, reach)
                canvas.cuts("via", x - width // 2, centre - VIA // 2, x + width // 2, centre + VIA // 2,
                            VIA, VIA_PITCH, 55, 0)
                ends += [x - width // 2 - 100, x + width // 2 + 100]
            for bus in reached(buses, channel, net):
                canvas.cuts("via2", bus.x - bus.width // 2, low, bus.x + bus.width // 2, high, VIA2, VIA2_PITCH, 100, 50)
                spans.setdefault((bus.net, bus.side), []).append((low, high))
                ends += [bus.x - bus.width // 2 - 30, bus.x + bus.width // 2 + 30]
            canvas.box("met2", min(ends), low, max(ends), high)

    labelled = set()
    for bus in buses:
        reach = spans[bus.net, bus.side]
        low, high = min(low for low, _ in reach) - 50, max(high for _, high in reach) + 650
        canvas.box("met3", bus.x - bus.width // 2, low, bus.x + bus.width // 2, high)
        if bus.net in ports and bus.net not in labelled:
            canvas.label("met3", bus.net, bus.x - bus.width // 2, high - 800, bus.x + bus.width // 2, high)
            labelled.add(bus.net)


# =============================================================================
# Transistor groups
# =============================================================================

def toward_row(nets, straps, quiet, above):
    """Tracks of a channel above or below a row. Quiet nets take the tracks
    nearest the row, the most strapped nearest of all, for the shortest
    straps, and a loud track stands between two quiet ones where it can."""
    hushed = sorted((net for net in nets if net in quiet), key=straps.count, reverse=True)
    if not hushed:
        return nets
    loud, nearest = [net for net in nets if net not in quiet], []
    for k, net in enumerate(hushed):
        if k and loud:
            nearest.append(loud.pop(0))
        nearest.append(net)
    nearest += loud
    return nearest[::-1] if above else nearest


def draw_group(canvas, devices, name, texts, top, channels, x=0, align="left", routing=PLAIN, side=None):
    """Rows in one guard ring, and for pfets one well on the ring, with its outer
    left or right edge at x. Every second row is mirrored, so that two rows face
    each other across their gate channels. Returns the group's lower and right
    edges."""
    words = [word for text in texts for word in text.split() if word != "dummy"]
    counts = {word: shares(devices[word], words.count(word)) for word in words}
    models = {devices[word].model for word in words}
    bodies = {devices[word].nets[3] for word in words}
    if len(bodies) != 1 or len(models) != 1:
        sys.exit(f"group {name} mixes bodies {bodies} or models {models}")
    body, model = bodies.pop(), models.pop()
    pfet, lvt = model.startswith("pfet"), model.endswith("_lvt")
    rows = [build_row(units_of(text, devices, counts, body), routing.quiet) for text in texts]
    width = max(row.width for row in rows)

    def channel(y, nets):
        return Channel(y, nets, routing, side)

    # vertical bands, top down
    y, plan = top, []
    for at, row in enumerate(rows):
        up = at % 2 == 0
        sd = list(dict.fromkeys(net for _, net, _ in row.strips))
        gates = list(dict.fromkeys(net for _, _, net, _ in row.gates))
        above, below = (sd, gates) if up else (gates, sd)
        if at == 0:
            above = above + [body] * (body not in above)
        straps = ([net for _, net, _ in row.strips], [net for _, _, net, _ in row.gates])
        straps_above, straps_below = straps if up else straps[::-1]
        above = toward_row(above, straps_above, routing.quiet, True)
        below = toward_row(below, straps_below, routing.quiet, False)
        if at == 0:
            first = channel(y, above)
            y -= first.height + RING_TAP
            ring_top = y
            channel_above = first
        else:
            channel_above = channel(y, above)
            y -= channel_above.height
        outer = RING_IN_SD if up else RING_IN_PAD
        inner = RING_IN_PAD if up else RING_IN_SD
        origin = y - outer - (row.height if up else 0)
        y = origin - inner if up else origin - row.height - inner
        if at == len(rows) - 1:
            ring_bottom = y
            y -= RING_TAP
        channel_below = channel(y, below)
        y -= channel_below.height
        plan.append((row, up, origin, channel_above, channel_below))
    bottom = y

    # rows and their straps
    margin = RING_TAP + RING_IN_X + NWELL_OVER
    left = x + margin if align == "left" else x - margin - width
    for row, up, origin, channel_above, channel_below in plan:
        shift = left + (width - row.width) // 2
        canvas.trans = db.Trans(db.Trans.R0 if up else db.Trans.M0, shift, origin)
        draw_row(canvas, row, pfet)
        canvas.trans = db.Trans()
        sign = 1 if up else -1
        sd_channel, gate_channel = (channel_above, channel_below) if up else (channel_below, channel_above)
        for x_strip, net, height in row.strips:
            sd_channel.straps.append((shift + x_strip, net, origin + sign * strip_bottom(height), STRAP))
        for x0, length, net, _ in row.gates:
            gate_channel.straps.append((shift + x0 + length // 2, net, origin + sign * PAD_MET1, STRAP))
        for band in (channel_above, channel_below):
            if not any(band is other for other in channels):
                channels.append(band)

    # ring, implants and well
    ix0, ix1 = left - RING_IN_X, left + width + RING_IN_X
    iy0, iy1 = ring_bottom, ring_top
    ox0, ox1, oy0, oy1 = ix0 - RING_TAP, ix1 + RING_TAP, iy0 - RING_TAP, iy1 + RING_TAP
    for x0, y0, x1, y1 in ((ox0, iy1, ox1, oy1), (ox0, oy0, ox1, iy0), (ox0, oy0, ix0, oy1), (ix1, oy0, ox1, oy1)):
        canvas.box("tap", x0, y0, x1, y1)
        canvas.box("nsdm" if pfet else "psdm", x0 - IMPLANT * (x0 == ox0), y0 - IMPLANT * (y0 == oy0),
                   x1 + IMPLANT * (x1 == ox1), y1 + IMPLANT * (y1 == oy1))
    for x0, y0, x1, y1 in ((ix0, iy1 - IMPLANT, ix1, iy1), (ix0, iy0, ix1, iy0 + IMPLANT),
                           (ix0, iy0, ix0 + IMPLANT, iy1), (ix1 - IMPLANT, iy0, ix1, iy1)):
        canvas.box("nsdm" if pfet else "psdm", x0, y0, x1, y1)
    middle = (RING_TAP - CONT) // 2
    for x0, y0, x1, y1 in ((ox0 + middle, iy1 + middle, ox1 - middle, oy1 - middle),
                           (ox0 + middle, oy0 + middle, ox1 - middle, iy0 - middle),
                           (ox0 + middle, oy0 + middle, ix0 - middle, oy1 - middle),
                           (ix1 + middle, oy0 + middle, ox1 - middle, oy1 - middle)):
        canvas.box("li", x0, y0, x1, y1)
    for x_cut in contacts_along(ix0, ix1, edge=200):
        for y_cut in (iy1 + middle, oy0 + middle):
            canvas.box("licon", x_cut, y_cut, x_cut + CONT, y_cut + CONT)
    for y_cut in contacts_along(iy0, iy1, edge=200):
        for x_cut in (ox0 + middle, ix1 + middle):
            canvas.box("licon", x_cut, y_cut, x_cut + CONT, y_cut + CONT)
    strap_x = ox0 + RING_TAP // 2
    for k in range(2):
        y_cut = iy1 - 400 - k * CONT_PITCH
        canvas.box("mcon", strap_x - CONT // 2, y_cut, strap_x + CONT // 2, y_cut + CONT)
    first.straps.append((strap_x, body, iy1 - 400 - CONT_PITCH - 60, STRAP))
    if pfet:
        canvas.box("nwell", ox0 - NWELL_OVER, oy0 - NWELL_OVER, ox1 + NWELL_OVER, oy1 + NWELL_OVER)
    if lvt:
        lows = [origin - (row.height if not up else 0) for row, up, origin, *_ in plan]
        highs = [origin + (row.height if up else 0) for row, up, origin, *_ in plan]
        canvas.box("lvtn", left - LVTN_OVER, min(lows) - LVTN_OVER, left + width + LVTN_OVER, max(highs) + LVTN_OVER)
    return bottom, ox1 + NWELL_OVER


def draw_stack(canvas, devices, groups, top, channels, x, align, routing, side):
    for group, texts in groups:
        top, _ = draw_group(canvas, devices, group, texts, top, channels, x, align, routing, side)
        top -= GROUP_GAP
    return top


# =============================================================================
# MIM arrays
# =============================================================================

def draw_mims(canvas, devices, columns, top, channels, tracks, routing):
    """Unit capacitors in columns of one kind, in a ring of shorted dummies.
    Returns the lower edge of the channel below and the right edge of the ring.

    Each column exits at its foot: the bottom plate through via2 on a plate
    extension, the top plate through a met4 stub that crosses the dummy row
    to a via stack beyond it. The top plate exits on the side towards the
    middle of the array, where the buses run, and a middle column exits to
    the left."""
    placed = [name for column in columns for name in column if name]
    for name in set(placed):
        if placed.count(name) != int(devices[name].size.get("m", 1)):
            sys.exit(f"{name} has m={devices[name].size.get('m', 1):g} but {placed.count(name)} places")
    widths = []
    for column in columns:
        sizes = {(snap(devices[name].size["w"]), snap(devices[name].size["l"])) for name in column if name}
        if len(sizes) != 1:
            sys.exit(f"MIM column {column} has units of more than one size")
        widths.append(sizes.pop())
    if len({l for _, l in widths}) != 1:
        sys.exit("MIM columns of more than one length")
    l, widths = widths[0][1], [w for w, _ in widths]
    rows = max(len(column) for column in columns)
    y_step = l + MIM_GAP
    lefts = [MIM_DUMMY + MIM_GAP + sum(widths[:c]) + c * MIM_GAP for c in range(len(columns))]
    y_first = top - MIM_DUMMY - MIM_GAP - l
    bottom_dummy = y_first - (rows - 1) * y_step - MIM_GAP - MIM_DUMMY

    def unit(x0, y0, x1, y1):
        canvas.box("capm", x0, y0, x1, y1)
        canvas.box("met4", x0, y0, x1, y1)
        for x in range(x0 + 500, x1 - 600, 1500):
            for y in range(y0 + 500, y1 - 600, 1500):
                canvas.box("via3", x, y, x + 200, y + 200)

    def dummy(x0, y0, x1, y1, side):
        canvas.box("capm", x0, y0, x1, y1)
        grow = [MIM_PLATE] * 4
        grow["lbrt".index(side)] = 700
        canvas.box("met3", x0 - grow[0], y0 - grow[1], x1 + grow[2], y1 + grow[3])
        if side == "l":
            ya = (y0 + y1) // 2 - 500
            canvas.box("met4", x0 - 600, ya, x0 + 550, ya + 1000)
            for y in (ya + 200, ya + 600):
                canvas.box("via3", x0 + 250, y, x0 + 450, y + 200)
                canvas.box("via3", x0 - 350, y, x0 - 150, y + 200)
        else:
            xa = (x0 + x1) // 2 - 500
            canvas.box("met4", xa, y0 - 600, xa + 1000, y0 + 550)
            for x in (xa + 200, xa + 600):
                canvas.box("via3", x, y0 + 250, x + 200, y0 + 450)
                canvas.box("via3", x, y0 - 350, x + 200, y0 - 150)

    # ring of dummies
    x_last = lefts[-1] + widths[-1]
    right = x_last + MIM_GAP + MIM_DUMMY
    for x0, w in zip(lefts, widths):
        dummy(x0, top - MIM_DUMMY, x0 + w, top, "l")
        dummy(x0, bottom_dummy, x0 + w, bottom_dummy + MIM_DUMMY, "l")
    for r in range(rows):
        y0 = y_first - r * y_step
        dummy(0, y0, MIM_DUMMY, y0 + l, "b")
        dummy(x_last + MIM_GAP, y0, right, y0 + l, "b")
    for x0 in (0, x_last + MIM_GAP):
        for y0 in (top - MIM_DUMMY, bottom_dummy):
            dummy(x0, y0, x0 + MIM_DUMMY, y0 + MIM_DUMMY, "l")

    # The ring's plates are joined on met3 across its gaps and tied to VSS
    # at the lower left corner. A dummy left floating has no DC path, which
    # makes the operating point of the extracted cell singular.
    ring_x = [(0, MIM_DUMMY)] + [(x0, x0 + w) for x0, w in zip(lefts, widths)] + [(x_last + MIM_GAP, right)]
    for y0 in (top - MIM_DUMMY, bottom_dummy):
        for (_, x1), (x2, _) in zip(ring_x, ring_x[1:]):
            canvas.box("met3", x1, y0 + 1000, x2, y0 + MIM_DUMMY - 1000)
    ring_y = [top - MIM_DUMMY] + [y_first - r * y_step for r in range(rows)] + [bottom_dummy]
    for x0, x1 in (ring_x[0], ring_x[-1]):
        for y_upper, y_lower in zip(ring_y, ring_y[1:]):
            lower_top = y_lower + (MIM_DUMMY if y_lower == bottom_dummy else l)
            canvas.box("met3", x0 + 1000, lower_top, x1 - 1000, y_upper)
    tie = MIM_DUMMY // 2
    canvas.box("met3", tie - 700, bottom_dummy - MIM_EXIT, tie + 700, bottom_dummy)
    for offset in (-350, 150):
        canvas.box("via2", tie + offset, bottom_dummy - 800, tie + offset + 200, bottom_dummy - 600)
    canvas.box("met2", tie - 550, bottom_dummy - 1400, tie + 550, bottom_dummy - 400)
    strap = routing.strap("VSS")
    canvas.cuts("via", tie - strap // 2, bottom_dummy - 1225, tie + strap // 2, bottom_dummy - 1075, VIA, VIA_PITCH, 55, 0)
    tied = [(tie, "VSS", bottom_dummy - 1150 + 75 + 90, strap)]

    # active columns
    landing = bottom_dummy - MIM_LANDING
    below = []
    for column, x0, w in zip(columns, lefts, widths):
        names = list(column) + [None] * (rows - len(column))
        active = [name for name in names if name]
        if names[:len(active)] != active:
            sys.exit(f"MIM column {column}: dummies go above the units")
        kinds = {tuple(devices[name].nets[:2]) for name in active}
        if len(kinds) != 1:
            sys.exit(f"MIM column {column} mixes nets {kinds}")
        top_net, bottom_net = kinds.pop()
        flip = 2 * x0 + w >= right

        def at(offset):
            return x0 + w - offset if flip else x0 + offset

        for r, name in enumerate(names):
            y0 = y_first - (len(names) - 1 - r) * y_step
            if name is None:
                dummy(x0, y0, x0 + w, y0 + l, "l")
                continue
            unit(x0, y0, x0 + w, y0 + l)
            foot = r == 0
            canvas.box("met3", x0 - MIM_PLATE, y0 - (MIM_EXIT if foot else MIM_PLATE), x0 + w + MIM_PLATE, y0 + l + MIM_PLATE)
            if r + 1 < len(active):
                canvas.box("met3", at(1000), y0 + l, at(3000), y0 + l + MIM_GAP)
                canvas.box("met4", at(w - 3000), y0 + l, at(w - 1000), y0 + l + MIM_GAP)

        # bottom plate
        y0 = y_first - (rows - 1) * y_step
        strap = routing.strap(bottom_net)
        for offset in (1000, 1500):
            canvas.box("via2", at(offset), y0 - 800, at(offset + 200), y0 - 600)
        canvas.box("met2", at(800), y0 - 1400, at(1900), y0 - 400)
        canvas.cuts("via", at(1350) - strap // 2, y0 - 1225, at(1350) + strap // 2, y0 - 1075, VIA, VIA_PITCH, 55, 0)
        below.append((at(1350), bottom_net, y0 - 1150 + 75 + 90, strap))

        # top plate
        strap = routing.strap(top_net)
        canvas.box("met4", at(w - 2500), landing - 700, at(w - 1500), y0 + 500)
        for layer in ("met3", "met2"):
            canvas.box(layer, at(w - 2500), landing - 700, at(w - 1500), landing)
        for offset in (w - 2300, w - 1900):
            canvas.box("via3", at(offset), landing - 450, at(offset + 200), landing - 250)
            canvas.box("via2", at(offset), landing - 450, at(offset + 200), landing - 250)
        canvas.cuts("via", at(w - 2000) - strap // 2, landing - 425, at(w - 2000) + strap // 2, landing - 275,
                    VIA, VIA_PITCH, 55, 0)
        below.append((at(w - 2000), top_net, landing - 350 + 75 + 90, strap))

    below += tied
    found = list(dict.fromkeys(net for _, net, _, _ in sorted(below, key=lambda strap: -strap[2])))
    nets = [net for net in tracks if net in found] + [net for net in found if net not in tracks]
    channel = Channel(landing - MIM_CHANNEL, nets, routing)
    channel.straps = below
    channels.append(channel)
    return channel.top - channel.height, right


# =============================================================================
# Reference capacitors
# =============================================================================

SIDE_CLEAR  = 1500    # plate to anything drawn; capm.11 wants 1.34 um to foreign met3
SIDE_STEP   = 500
SIDE_STRAP  = 600     # met4 strap from a plate to its bus
SIDE_PAD    = 1000


def draw_side_mims(canvas, devices, placements, channels, buses, top, right):
    """Each capacitor on the outer side of its stack, in the highest place below
    top where its plate clears everything drawn there, both plates strapped on
    met4 over the stack to their buses. Returns the spans that those buses must
    reach."""
    taken = db.Region()
    for layer in canvas.layers.values():
        taken.insert(db.Region(canvas.cell.shapes(layer)))
    for channel in channels:
        xs = [x for x, *_ in channel.straps]
        if xs:
            taken.insert(db.Box(min(xs) - STRAP, channel.top - channel.height, max(xs) + STRAP, channel.top))
    taken.merge()

    landings = []
    for name, side in placements:
        device = devices[name]
        top_net, bottom_net = device.nets[:2]
        w, l = snap(device.size["w"]), snap(device.size["l"])
        outer, sign = (0, 1) if side == "left" else (right, -1)

        def at(offset):
            return outer + sign * offset

        # The bottom plate reaches MIM_EXIT further on the bus side, for the
        # via3 of its strap. Below the stacks every place is free.
        depth = 2 * MIM_PLATE + w + MIM_EXIT
        y1 = top
        while not taken.interacting(db.Region(db.Box(at(-SIDE_CLEAR), y1 - 2 * MIM_PLATE - l - SIDE_CLEAR,
                                                      at(depth + SIDE_CLEAR), y1 + SIDE_CLEAR))).is_empty():
            y1 -= SIDE_STEP
        x0, x1 = sorted((at(MIM_PLATE), at(MIM_PLATE + w)))
        y0 = y1 - MIM_PLATE - l

        # plates
        canvas.box("capm", x0, y0, x1, y0 + l)
        canvas.box("met4", x0, y0, x1, y0 + l)
        for x in range(x0 + 500, x1 - 600, 1500):
            for y in range(y0 + 500, y0 + l - 600, 1500):
                canvas.box("via3", x, y, x + 200, y + 200)
        canvas.box("met3", at(0), y0 - MIM_PLATE, at(depth), y0 + l + MIM_PLATE)

        # The straps cross the stack between its channels, so that they run
        # along no track: the top plate's from the plate itself, the bottom
        # plate's from a via3 pad on its extension.
        bands = [(channel.top - channel.height, channel.top) for channel in channels if channel.side == side]

        def strap_place(below):
            for y in range(below, y0 + SIDE_PAD, -100):
                if all(y + SIDE_PAD // 2 + TRACK <= low or y - SIDE_PAD // 2 - TRACK >= high for low, high in bands):
                    return y
            sys.exit(f"{name}: no way for its straps between the channels of the {side} stack")

        y_top = strap_place(y0 + l - SIDE_PAD)
        y_bottom = strap_place(y_top - 2 * SIDE_PAD)
        canvas.box("met4", at(MIM_PLATE + w + 450), y_bottom - SIDE_PAD // 2,
                   at(MIM_PLATE + w + 950), y_bottom + SIDE_PAD // 2)
        for y in (y_bottom - 350, y_bottom + 150):
            canvas.box("via3", at(MIM_PLATE + w + 600), y, at(MIM_PLATE + w + 800), y + 200)
        for net, y, start in ((top_net, y_top, MIM_PLATE + w - 500), (bottom_net, y_bottom, MIM_PLATE + w + 450)):
            found = [bus for bus in buses if bus.net == net and bus.side in (side, "both")]
            if not found:
                sys.exit(f"{name}: no {side} bus for {net}")
            bus = found[0]
            canvas.box("met4", at(start), y - SIDE_STRAP // 2, bus.x, y + SIDE_STRAP // 2)
            canvas.box("met4", bus.x - SIDE_STRAP // 2, y - SIDE_PAD // 2, bus.x + SIDE_STRAP // 2, y + SIDE_PAD // 2)
            for y_cut in (y - 350, y + 150):
                canvas.box("via3", bus.x - 100, y_cut, bus.x + 100, y_cut + 200)
            landings.append(((bus.net, bus.side), y - SIDE_PAD // 2, y + SIDE_PAD // 2))
    return landings


# =============================================================================
# Placement
# =============================================================================
# A row lists its devices left to right, and each mention of a device takes an
# equal share of its fingers, or for an m > 1 device that does not split evenly
# the first mentions one more. Every second row of a group is mirrored. The
# input pair is common centroid over two rows and the sensed sinks over four,
# with their diode in the middle of every row. The other matched pairs are
# interdigitated around a shared source. The sign fingers xn1k and xn1m sit
# with the low-range sinks in the row just below the sensed sinks, in a ring
# of their own, because a fifth row of 56 um would put its middle fingers more
# than 15 um from the ring's tap (LU.2).

EA_GROUPS = [
    ("input pair",    ["dummy xm1 xm2 xm2 xm1 dummy",
                       "dummy xm2 xm1 xm1 xm2 dummy"]),
    ("sense copy",    ["dummy xnsc dummy"]),
    ("mirror",        ["dummy xp1 xp2 xp2 xp1 dummy",
                       "dummy xp3 xp4 xp4 xp3 dummy"]),
    ("tail and bias", ["dummy xpt0 xpr xpt1 dummy",
                       "dummy xpc1 xpn xpc2 dummy xps1 xpi"]),
    ("cascodes",      ["dummy xn3 xn4 dummy"]),
    ("folding sinks", ["dummy xn1 xn2 dummy",
                       "dummy xn1h xn2h dummy",
                       "dummy xnb xnc2 dummy"]),
    ("sensed sinks",  ["dummy xn1s xn2s xnsd xn2s xn1s dummy",
                       "dummy xn2s xn1s xnsd xn1s xn2s dummy",
                       "dummy xn2s xn1s xnsd xn1s xn2s dummy",
                       "dummy xn1s xn2s xnsd xn2s xn1s dummy"]),
    ("low-range sinks", ["dummy xn1l xn2l xn1k xn1m xn2l xn1l dummy"]),
    ("sink bias",     ["xnc1",
                       "xns1 xni xns2",
                       "xnl1 xnl2"]),
]

# Booster: the pull-down half stacks on the left and the pull-up half on the
# right, with the buses between them. Each reference shares its rows with its
# copies, and each sense diode and output diode sits between the units of its
# copy. Each output group sits between its reference and sense groups, which
# keeps the buses of ydn and yup short. The output rows take any unit count of
# xd5 and xu5. The fixed reference xbfn sits between the units of xbns, and
# the fixed part of the dead-zone sink, xd3f, takes the end of their row
# nearest the buses, because every femtofarad on ydn delays the pull-down. The
# replica pass finger xbnd needs no partner, and has a row of its own beside
# xuof, which it drives. The hold-off and sink units that copy an output
# diode (xhd1 and xskk of xd4, xhu1 and xsk1 of xu4) sit in their diode's row,
# and the sink's diode xsk2 sits between the halves of its x60 output. The
# hold timers, their clamps and the sink's bound need no matching.
COMP_LEFT = [
    ("nfet references",  ["dummy xd3 xd0 xbn xd3 xbp xd0 xd3 dummy",
                          "dummy xbns xbfn xbns xd3f dummy",
                          "xdb"]),
    ("pull-down output", ["dummy xd5 xhd1 xd4 xskk xd5 dummy",
                          "xenn xhu3 xhu2 xhuc xhuk"]),
    ("output sink",      ["dummy xsk3 xsk2 xsk3 dummy",
                          "xskz"]),
    ("pull-down stage",  ["dummy xdr2 xds xdc xdr1 dummy"]),
    ("pull-down sense",  ["dummy xd2 xd1 xd2 dummy",
                          "dummy xd2 dummy"]),
    ("stage bias",       ["dummy xdl xdp xdl dummy",
                          "xdpc"]),
    ("bias mirror",      ["dummy xbr2 xbrl xbr xbfp xbr2 dummy",
                          "dummy xbr2 xbfp xbr xbrl xbr2 dummy"]),
]

COMP_RIGHT = [
    ("pfet references",  ["dummy xu3 xu0 xu3 xu0 xu3 dummy",
                          "dummy xu3 xu3 xbpd dummy",
                          "xu3s xu3f"]),
    ("pull-up output",   ["dummy xu5 xhu1 xu4 xsk1 xu5 dummy",
                          "xenp xuof xbsw xhd3",
                          "dummy xbnd dummy"]),
    ("hold and sink bias", ["dummy xskl dummy",
                            "xhd2 xhdc xhdk"]),
    ("pull-up sense",    ["dummy xu2 xu1 xu2 dummy"]),
]

# The references' capacitors need no matching. Each sits on the outer side of
# the stack that holds the most of its net's devices.
COMP_SIDE_MIMS = [("xcbb", "left"), ("xcbp", "right")]

# MIM columns, bottom up, common centroid for all three kinds. A column holds
# one kind of unit, and a short column is topped up with dummies.
COMP_MIMS = [["xcc1", "xcc2"], ["xsu1", "xsu2"], ["xsd1", "xsd2"], ["xsu3", "xsu4"], ["xcc3", "xcc4"]]

# Buses left to right on the left side, and right to left on the right. The
# sense nodes take the outer places, next to their own stacks, and the gate
# line the middle. A supply bus separates each sense node from its copy output,
# and that from the biases.
COMP_BUSES = ["sense_down", "sense_up", "diode_down", "stage_down", "load_down",
              "VSS", "copy_down", "copy_up", "VIN", "nfet_ref", "pfet_ref", "stage_ref",
              "fixed_ref", "allow", "low_range", "EN", "IBST", "high_bias", "VSNS", "VOUT",
              "GATE"]

# tracks under the MIM array, top down
COMP_TRACKS = ["sense_down", "sense_up", "VSNS", "VOUT", "GATE"]

COMP_ROUTING = Routing(wide=frozenset({"GATE", "VOUT"}),
                       quiet=frozenset({"sense_down", "sense_up", "diode_down", "stage_down", "copy_down",
                                        "copy_up", "nfet_ref", "pfet_ref", "fixed_ref", "allow"}))


def draw_cell(name, left, right=(), mims=(), clear=0, routing=PLAIN, order=(), tracks=(), side_mims=()):
    """One stack of groups below the MIM array, with buses over its devices that
    start 2 um in or clear of its first clear groups; or two stacks, with the
    buses between them under the middle of the array and the side capacitors
    beside them. Nets that both stacks use and the array does not are joined in
    a channel above the stacks."""
    ports, devices = read_cell(name)
    placed = [word for _, texts in [*left, *right] for text in texts for word in text.split() if word != "dummy"]
    placed += [unit for column in mims for unit in column if unit]
    placed += [unit for unit, _ in side_mims]
    if sorted(set(placed)) != sorted(devices):
        sys.exit(f"{name}: placed {sorted(set(placed) ^ set(devices))} differ from the netlist")

    # The first pass of two stacks only finds the buses and the nets to join.
    span, joined, found = 0, [], None
    for _ in range(2 if right else 1):
        canvas, channels, top, middle = Canvas(name), [], 0, 0
        if mims:
            top, edge = draw_mims(canvas, devices, mims, top, channels, tracks, routing)
            top -= GROUP_GAP
            middle = edge // 2 // GRID * GRID
        if right:
            bus_left = middle - span // 2 // GRID * GRID
            if joined:
                link = Channel(top, joined, routing)
                channels.append(link)
                top -= link.height + GROUP_GAP
            draw_stack(canvas, devices, left, top, channels, bus_left - STACK_GAP, "right", routing, "left")
            draw_stack(canvas, devices, right, top, channels, bus_left + span + STACK_GAP, "left", routing, "right")
        else:
            bus_left = 2000
            for at, (group, texts) in enumerate(left):
                top, edge = draw_group(canvas, devices, group, texts, top, channels, routing=routing)
                top -= GROUP_GAP
                if at < clear:
                    bus_left = max(bus_left, edge + 1000)
        sides, buses, found, span = settle_buses(name, channels, ports, order, bus_left, routing, found)
        if not joined:
            crossing = {net for channel in channels if channel.side is None for net in channel.nets}
            joined = [bus.net for bus in buses if bus.side == "left" and sides[bus.net] == {"left", "right"}
                      and bus.net not in crossing]

    landings = draw_side_mims(canvas, devices, side_mims, channels, buses, top, edge) if side_mims else ()
    finish(canvas, channels, ports, buses, landings)
    canvas.save()


if __name__ == "__main__":
    draw_cell("chevlo_ea", EA_GROUPS, clear=2)
    draw_cell("chevlo_comp", COMP_LEFT, COMP_RIGHT, COMP_MIMS, routing=COMP_ROUTING, order=COMP_BUSES, tracks=COMP_TRACKS,
              side_mims=COMP_SIDE_MIMS)
