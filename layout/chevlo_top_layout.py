#!/usr/bin/env python3
# =============================================================================
# chevlo_top_layout.py : top cell, five blocks and their wiring
# =============================================================================

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chevlo_layout import LAYERS, OUT, ROOT, Canvas, snap  # noqa: E402
from chevlo_lef import pins_of, write_lef  # noqa: E402

# --- Top-level wiring rules in nm -------------------------------------------------------
VIA3        = 200
VIA3_PITCH  = 400
VIA3_IN_M3  = 90
VIA3_IN_M4  = 70
COLUMN      = 400     # met4 from a block pin to its track
COLUMN_GAP  = 400     # met4 to met4 of another net
TRACK       = 800     # met3 track of the channel
TRACK_GAP   = 800
WIDE_TRACK  = 6000    # VIN, VOUT and VSS, 10 mA at 105 C
CHANNEL_GAP = 3000    # block edge to the first track
PIN_DEPTH   = 2000    # top pin stub below the last track
PORT_MARGIN = 10000   # cell edge to the outermost port

CUT_MARGIN  = 100     # cut to the edge of a pin box, over every enclosure rule
PAD         = 800     # via stack pad of a met1 or met2 pin
PAD_OUT     = 1000    # block edge to that pad
METALS      = ["met1", "met2", "met3", "met4"]
STACK       = [("met1", "via", "met2", 150, 320), ("met2", "via2", "met3", 200, 400),
               ("met3", "via3", "met4", 200, 400)]

WIDE = {"VIN": WIDE_TRACK, "VOUT": WIDE_TRACK, "VSS": WIDE_TRACK}

# Top-level ports in the order they leave the bottom edge, left to right
PORT_ORDER = ["VSS", "VREF", "READY", "RANGE", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "VIN", "VOUT"]

# Ports that leave right below a block's pin, to keep the load current's path short
PORT_UNDER = {"VIN": "chevlo_pass", "VOUT": "chevlo_pass"}


# =============================================================================
# Netlist of the top cell
# =============================================================================

def block_ports(cell):
    text = (ROOT / "ip" / f"{cell}.sp").read_text()
    return re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)[1].split()


def top_netlist():
    """Top ports, and for each block instance its cell and port-to-net map."""
    text = re.sub(r"(?m)^\s*\*.*$", "", (ROOT / "ip" / "chevlo.sp").read_text())
    body = re.search(r"(?ims)^\.subckt\s+chevlo\s+([^\n]*)\n(.*?)^\.ends", text)
    ports, blocks = body[1].split(), {}
    for line in body[2].splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            cell = words[-1]
            blocks[cell] = dict(zip(block_ports(cell), words[1:-1]))
    return ports, blocks


# =============================================================================
# Drawing
# =============================================================================

@dataclass
class Placed:
    cell: str
    trans: db.Trans
    box: db.Box


class Top(Canvas):
    """The top cell, drawn on the core's canvas, with the block placement and
    the cut arrays of the top-level wiring."""

    def __init__(self):
        super().__init__("chevlo")

    def cut_array(self, layer, box, size, pitch, margin):
        """An array of cuts inside a box, kept margin from its edges."""
        x0, y0, x1, y1 = box.left + margin, box.bottom + margin, box.right - margin, box.top - margin
        if x1 - x0 < size or y1 - y0 < size:
            sys.exit(f"{layer}: no room for a cut in {box}")
        for x in range(x0 + (x1 - x0 - size) % pitch // 2, x1 - size + 1, pitch):
            for y in range(y0 + (y1 - y0 - size) % pitch // 2, y1 - size + 1, pitch):
                self.box(layer, x, y, x + size, y + size)

    def via3(self, x0, y0, x1, y1):
        """via3 array in the overlap of a met3 and a met4 box."""
        self.cut_array("via3", db.Box(x0, y0, x1, y1), VIA3, VIA3_PITCH, VIA3_IN_M3)

    def stack(self, metal, box):
        """Cuts and pads from a pin's metal up to met4, all inside the pin box."""
        for lower, cut, upper, size, pitch in STACK[METALS.index(metal):]:
            self.cut_array(cut, box, size, pitch, CUT_MARGIN)
            self.box(upper, box.left, box.bottom, box.right, box.top)

    def pad_outside(self, metal, box, frame):
        """A pad on the pin's metal just outside the block edge nearest the pin,
        joined to the pin, where a via stack clears the block's own metal."""
        gaps = {"left": box.left - frame.left, "right": frame.right - box.right,
                "bottom": box.bottom - frame.bottom, "top": frame.top - box.top}
        side = min(gaps, key=gaps.get)
        size = PAD
        if side in ("left", "right"):
            x = frame.left - PAD_OUT - size if side == "left" else frame.right + PAD_OUT
            y = box.center().y - size // 2
        else:
            x = box.center().x - size // 2
            y = frame.bottom - PAD_OUT - size if side == "bottom" else frame.top + PAD_OUT
        pad = db.Box(x, y, x + size, y + size)
        self.box(metal, pad.left, pad.bottom, pad.right, pad.top)
        join = (db.Box(min(pad.left, box.left), box.bottom, max(pad.right, box.right), box.top) if side in ("left", "right")
                else db.Box(box.left, min(pad.bottom, box.bottom), box.right, max(pad.top, box.top)))
        self.box(metal, join.left, join.bottom, join.right, join.top)
        return pad

    def place(self, name, x, y, rotation=0, mirror=False):
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        before = {cell.cell_index() for cell in self.layout.each_cell()}
        self.layout.read(str(OUT / f"{name}.gds"), options)
        read = [cell for cell in self.layout.each_cell() if cell.cell_index() not in before]
        block = next(cell for cell in read if cell.name.startswith(name) and cell.is_top())
        block.name = name
        frame = block.bbox()
        trans = db.Trans(rotation, mirror, 0, 0)
        moved = frame.transformed(trans)
        trans = db.Trans(rotation, mirror, x - moved.left, y - moved.bottom)
        self.cell.insert(db.CellInstArray(block.cell_index(), trans))
        return Placed(name, trans, frame.transformed(trans)), block


def met4_of(layout, block, trans):
    return db.Region(block.begin_shapes_rec(layout.layer(*LAYERS["met4"]))).transformed(trans)


@dataclass
class Pin:
    net: str
    cell: str
    metal: str
    box: db.Box          # the pin's own box
    piece: db.Box        # the drawn shape that holds it, on the same metal
    own: db.Region       # that shape, which a column may overlap


def landings(pin, width):
    """Places where a column can start: along a met3 bus from its left or lower
    end, or on the pin box."""
    half = width // 2
    if pin.metal != "met3":
        yield pin.box
        return
    piece = pin.piece
    if piece.width() > piece.height():
        for x in range(piece.left + half, piece.right - half + 1, 1000):
            yield db.Box(x - half, piece.bottom, x + half, piece.top)
    else:
        x = piece.center().x
        for y in range(piece.bottom + 500, piece.top - 499, 1000):
            yield db.Box(x - half, y - 500, x + half, y + 500)
    centre = pin.box.center()
    yield db.Box(centre.x - half, centre.y - 500, centre.x + half, centre.y + 500)


def route_down(pin, width, floor, taken):
    """met4 from the pin down to y = floor: a landing, and where the way straight
    down is taken, a jog along to a free place. Tried from the lowest landing up,
    the jog nearest first."""
    half = width // 2
    for landing in landings(pin, width):
        x, y0, y1 = landing.center().x, landing.bottom, landing.top
        for step in range(41):
            offset = (step + 1) // 2 * (width + COLUMN_GAP) * (-1) ** step
            drop = db.Box(x + offset - half, floor, x + offset + half, y1)
            jog = db.Box(min(x, x + offset) - half, y0, max(x, x + offset) + half, y1)
            pieces = [landing, jog, drop]
            if all((taken & db.Region(piece.enlarged(COLUMN_GAP, COLUMN_GAP))).is_empty() for piece in pieces):
                return pieces
    return None


def draw(placements):
    ports, nets_of = top_netlist()
    top = Top()
    placed, pins, blocked = [], [], db.Region()
    for name, x, y, rotation, mirror in placements:
        where, block = top.place(name, snap(x), snap(y), rotation, mirror)
        placed.append(where)
        blocked += met4_of(top.layout, block, where.trans)
        drawn = {metal: db.Region(block.begin_shapes_rec(top.layout.layer(*LAYERS[metal]))).merged()
                 .transformed(where.trans) for metal in METALS}
        for port, boxes in pins_of(top.layout, block).items():
            net = nets_of[name][port]
            for metal, _, box in boxes:
                box = box.transformed(where.trans)
                own = drawn[metal].interacting(db.Region(box))
                if metal in ("met1", "met2"):
                    box = top.pad_outside(metal, box, where.box)
                    for upper in METALS[METALS.index(metal) + 1:3]:
                        if not (drawn[upper] & db.Region(box.enlarged(COLUMN_GAP, COLUMN_GAP))).is_empty():
                            sys.exit(f"{name} pin {port}: {upper} of the block lies over its via stack")
                pins.append(Pin(net, name, metal, box, own.bbox() if metal in ("met3", "met4") else box, own))
    if sorted(p.cell for p in placed) != sorted(nets_of):
        sys.exit(f"placed {sorted(p.cell for p in placed)} against the top cell's {sorted(nets_of)}")

    # Channel below the blocks, one met3 track a net
    bottom = min(p.box.bottom for p in placed) - CHANNEL_GAP
    # Inner nets take the upper tracks, so that only the ports' own stubs cross
    # the tracks below them.
    order = [net for net in PORT_ORDER if net in ports] + [net for net in ports if net not in PORT_ORDER]
    nets = sorted({pin.net for pin in pins} - set(order)) + order
    tracks, y = {}, bottom
    for net in nets:
        width = WIDE.get(net, TRACK)
        tracks[net] = (y - width, y)
        y -= width + TRACK_GAP
    floor = y - PIN_DEPTH

    # Columns from each block pin's bus down to its track
    columns, own = db.Region(), {net: db.Region() for net in nets}
    spans = {net: [] for net in nets}
    # Pads of met1 and met2 pins are kept free for their own stacks, and the
    # lowest pins go first, so those above them jog round their columns.
    pads = db.Region([pin.box for pin in pins if pin.metal in ("met1", "met2")])
    for pin in sorted(pins, key=lambda pin: pin.piece.bottom):
        net = pin.net
        low, high = tracks[net]
        reach = pin.box if pin.metal == "met4" else pin.piece
        width = max(COLUMN, min(reach.width(), WIDE.get(net, COLUMN)))
        taken = (blocked - pin.own if pin.metal == "met4" else blocked) + columns + (pads - db.Region(pin.box))
        pieces = route_down(pin, width, low, taken)
        if pieces is None:
            sys.exit(f"{pin.cell} pin {net}: no free way down from {pin.piece}")
        for piece in pieces:
            columns += db.Region(piece)
            own[net] += db.Region(piece)
            top.box("met4", piece.left, piece.bottom, piece.right, piece.top)
        landing, drop = pieces[0], pieces[-1]
        if pin.metal == "met3":
            under = (pin.own & db.Region(landing)).bbox()
            top.via3(under.left, under.bottom, under.right, under.top)
        elif pin.metal != "met4":
            top.stack(pin.metal, pin.box)
        top.via3(drop.left, low, drop.right, high)
        spans[net] += [drop.left, drop.right]

    # Ports leave the bottom edge on met4 in their order, evenly spread, each at
    # the free place nearest its share of the edge
    left = min(p.box.left for p in placed) + PORT_MARGIN
    right = max(p.box.right for p in placed) - PORT_MARGIN
    for rank, net in enumerate(order):
        low, high = tracks[net]
        width = WIDE.get(net, COLUMN)
        x = left + (right - left) * rank // max(1, len(order) - 1)
        if net in PORT_UNDER:
            x = next(pin.box.center().x for pin in pins if pin.net == net and pin.cell == PORT_UNDER[net])
        for step in range(400):
            at = snap((x + (step // 2 + 1) * (COLUMN + COLUMN_GAP) * (-1) ** step) / 1000 if step else x / 1000)
            stub = db.Box(at - width // 2, floor, at + width // 2, high)
            if ((columns - own[net]) & db.Region(stub.enlarged(COLUMN_GAP, 0))).is_empty():
                break
        else:
            sys.exit(f"port {net}: no free place for its stub")
        columns += db.Region(stub)
        top.box("met4", stub.left, stub.bottom, stub.right, stub.top)
        # A stub that overlaps a column of its own net joins it on met4, and that
        # column's cuts already reach the track.
        if (own[net] & db.Region(stub)).is_empty():
            top.via3(stub.left, low, stub.right, high)
        top.label("met4", net, stub.left, floor, stub.right, floor + 1000)
        spans[net] += [stub.left, stub.right]

    for net, (low, high) in tracks.items():
        if len(spans[net]) < 4:
            sys.exit(f"net {net}: one pin only")
        top.box("met3", min(spans[net]) - 200, low, max(spans[net]) + 200, high)

    # Move the cell so its lower left is the origin
    frame = top.cell.bbox()
    top.cell.transform(db.Trans(-frame.left, -frame.bottom))
    top.save()
    write_lef("chevlo", OUT / "chevlo.gds", OUT / "chevlo.lef", ports)


# =============================================================================
# Floorplan
# =============================================================================
# The bias stands on its side at the left with its pins on the outer edge.
# The divider lies under the amplifier and the compensation, turned so that
# its MIM sits under the amplifier's devices and clear of the columns that
# the amplifier's and the compensation's buses drop through it, and its TRIM
# pins face the pass array. The pass array stands at the right, its VIN and
# VOUT straps toward the divider and its signal pins at the bottom. Places in
# um of the lower left corners: (cell, x, y, quarter turns, mirrored in x).

PLACEMENTS = [
    ("chevlo_bias",   0.0,   0.0, 1, False),
    ("chevlo_div",   95.0,   0.0, 2, True),
    ("chevlo_ea",    95.0,  52.0, 0, False),
    ("chevlo_comp", 155.0,  52.0, 0, False),
    ("chevlo_pass", 306.0,   0.0, 0, False),
]


if __name__ == "__main__":
    draw(PLACEMENTS)
