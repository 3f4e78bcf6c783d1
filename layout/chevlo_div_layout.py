#!/usr/bin/env python3
# =============================================================================
# chevlo_div_layout.py : trimmed divider, chevlo_div
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from chevlo_layout import GRID, Canvas, read_cell, snap  # noqa: E402
from chevlo_resistor import RES_TO_TAP, TAP_WIDTH, draw_resistor_row, draw_tap, resistor_height  # noqa: E402

NAME = "chevlo_div"

# --- Placement in nm -----------------------------------------------------------------
# Units left to right: T for the string above the trim units, B for the one
# below, common centroid with a dummy at each end.
STRING_ORDER = "T B B T T B B T T B B T"
STRING_W     = 0.69
STRING_L     = 52
TRIM_W       = 2.85
TRIM_L       = 1.5
TRIM_UNITS   = 32
LEVELS       = 5
LEVEL_PITCH  = 3600
FIRST_LEVEL  = -2600     # first selector row below the trim row
CELL_INSET   = 200       # selector's left edge inside its trim unit
INVERTER_X   = -4000
PIN_X        = -5200
STRING_X     = 50000     # left end of the string row, turned on its side
STRING_Y     = 26000     # upper edge of that row
TRACK_OUT    = 1600      # string row head to its link track
STRAP_OUT    = 2300      # string row head to the via stack of an outer net
MIM_X        = 115500
MIM_PLATE    = 300
MIM_EXIT     = 1500
MIM_VIA3     = 1500

# --- Cuts and pads -----------------------------------------------------------------
VIA_PADS = {
    "via":  (150, ("met1", 145, 160), ("met2", 145, 160)),
    "via2": (200, ("met2", 145, 185), ("met3", 165, 165)),
    "via3": (200, ("met3", 250, 250), ("met4", 165, 165)),
}
METALS = ["met1", "met2", "met3", "met4"]
CUTS = {"met1": "via", "met2": "via2", "met3": "via3"}


def middle(box):
    return (box[1] + box[3]) // 2 // GRID * GRID


def via(canvas, layer, x, y):
    size, *pads = VIA_PADS[layer]
    canvas.cut(layer, x, y, size)
    for metal, half_x, half_y in pads:
        canvas.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)


def stack(canvas, x, y, low, high):
    """Cuts from metal low up to metal high at one point."""
    for metal in METALS[METALS.index(low):METALS.index(high)]:
        via(canvas, CUTS[metal], x, y)


def sub_canvas(canvas, name):
    """A cell of the same layout, drawn once and placed."""
    sub = Canvas.__new__(Canvas)
    sub.layout, sub.layers, sub.trans = canvas.layout, canvas.layers, db.Trans()
    sub.cell = canvas.layout.create_cell(name)
    return sub


def place(canvas, sub, x, y):
    canvas.cell.insert(db.CellInstArray(sub.cell.cell_index(), db.Trans(x, y)))


# =============================================================================
# Tap selector
# =============================================================================
# Two nfets on one diffusion, A0 | SB | Y | S | A1, with the SB gate contact
# below the diffusion and the S gate contact above it. S and SB are met1 lines
# along the level row, A0 and A1 arrive on met2 from above and Y leaves on met2
# below, so that no line of a row crosses another on its own metal.

SEL_STRIPS = {"A0": 145, "Y": 590, "A1": 1035}
SEL_GATES  = {"SB": (290, -1), "S": (740, 1)}
SEL_WIDTH  = 1180
SEL_HEIGHT = 1000
SEL_VIA_Y  = {"A0": 665, "A1": 665, "Y": 335}
S_LINE     = (1230, 1520)
SB_LINE    = (-530, -240)
TRACK      = (-1120, -830)
ROW_TAP    = (-1700, -1290)


def draw_selector(cell):
    cell.box("diff", 0, 0, SEL_WIDTH, SEL_HEIGHT)
    cell.box("nsdm", -125, -125, SEL_WIDTH + 125, SEL_HEIGHT + 125)
    for x in SEL_STRIPS.values():
        for y in (235, 595):
            cell.box("licon", x - 85, y, x + 85, y + 170)
            cell.box("mcon", x - 85, y, x + 85, y + 170)
        cell.box("li", x - 85, 155, x + 85, 845)
        cell.box("met1", x - 145, 175, x + 145, 825)
    for net, x in SEL_STRIPS.items():
        via(cell, "via", x, SEL_VIA_Y[net])
    for x0, sign in SEL_GATES.values():
        centre = x0 + 75
        if sign < 0:
            cell.box("poly", x0, -200, x0 + 150, SEL_HEIGHT + 130)
            pad = (-550, -200)
        else:
            cell.box("poly", x0, -130, x0 + 150, SEL_HEIGHT + 200)
            pad = (SEL_HEIGHT + 200, SEL_HEIGHT + 550)
        cell.box("poly", centre - 135, pad[0], centre + 135, pad[1])
        cut = (pad[0] + 80, pad[0] + 250)
        cell.box("licon", centre - 85, cut[0], centre + 85, cut[1])
        cell.box("mcon", centre - 85, cut[0], centre + 85, cut[1])
        cell.box("li", centre - 85, cut[0] - 80, centre + 85, cut[1] + 80)
        cell.box("npc", centre - 185, pad[0] - 20, centre + 185, pad[1] + 10)


# =============================================================================
# Trim input inverter
# =============================================================================
# nfet and pfet side by side under one horizontal gate, sources at the bottom
# strip and drains at the top strip, each tied to its tap on li.

INV_GATE_PAD = (775, 105)
INV_OUT_X    = 1200
INV_VSS_X    = -505
INV_VIN_X    = 2905


def draw_inverter(cell):
    for x0, x1, implant in ((0, 500, "nsdm"), (1400, 2400, "psdm")):
        cell.box("diff", x0, 0, x1, 830)
        cell.box(implant, x0 - 125, -125, x1 + 125, 955)
        lefts = [165] if x1 - x0 == 500 else [1635, 1995]
        for left in lefts:
            for y in (60, 600):
                cell.box("licon", left, y, left + 170, y + 170)
            cell.box("mcon", left, 600, left + 170, 770)
        cell.box("li", lefts[0] - 80, 600, lefts[-1] + 250, 770)
        cell.box("li", lefts[0] - 80, 60, lefts[-1] + 250, 230)
    cell.box("nwell", 1220, -380, 3290, 1190)

    # gate and its contact
    cell.box("poly", -130, 290, 2530, 540)
    cell.box("poly", 640, -60, 910, 540)
    cell.box("licon", 690, 20, 860, 190)
    cell.box("mcon", 690, 20, 860, 190)
    cell.box("li", 690, -60, 860, 270)
    cell.box("npc", 590, -80, 960, 290)
    cell.box("met1", 630, -60, 920, 270)

    # drains, sources and taps
    cell.box("met1", 100, 570, 2300, 800)
    cell.box("met1", INV_OUT_X - 100, SB_LINE[0], INV_OUT_X + 100, 800)
    draw_tap(cell, -710, 0, -300, 830)
    draw_tap(cell, 2700, 0, 3110, 830, "nsdm")
    cell.box("li", -590, 60, 415, 230)
    cell.box("li", 1555, 60, 2990, 230)
    via(cell, "via", INV_VSS_X, 400)
    via(cell, "via", INV_VIN_X, 400)

    # input up to the S line
    via(cell, "via", *INV_GATE_PAD)
    via(cell, "via", INV_GATE_PAD[0], sum(S_LINE) // 2)
    cell.box("met2", INV_GATE_PAD[0] - 145, INV_GATE_PAD[1], INV_GATE_PAD[0] + 145, sum(S_LINE) // 2)


# =============================================================================
# Resistor rows
# =============================================================================

def draw_trim_row(canvas):
    """The trim string as a serpentine, odd taps joining bottom heads and even
    taps top heads. Returns the units."""
    units, spare = draw_resistor_row(canvas, 0, 0, TRIM_W, TRIM_L, TRIM_UNITS, dummies=1)
    for k in range(TRIM_UNITS - 1):
        side = "bottom" if k % 2 == 0 else "top"
        left, right = getattr(units[k], side), getattr(units[k + 1], side)
        canvas.box("met1", left[0], left[1], right[2], left[3])
    height = resistor_height(TRIM_L)
    for dummy in spare:
        y0 = height + RES_TO_TAP
        strap = draw_tap(canvas, dummy.x0 - 200, y0, dummy.x1 + 200, y0 + TAP_WIDTH)
        canvas.box("met1", dummy.top[0], dummy.top[1], dummy.top[2], strap[3])
    return units


def string_heads(devices):
    """Net at the bottom and top head of each unit of the string row. The
    k-th unit of a chain has its first net on top for even k."""
    chains = {"T": [f"xrt{k}" for k in range(1, 7)], "B": [f"xrb{k}" for k in range(1, 7)]}
    taken = {"T": 0, "B": 0}
    heads = []
    for kind in STRING_ORDER.split():
        k = taken[kind]
        taken[kind] += 1
        first, second = devices[chains[kind][k]].nets[:2]
        heads.append({"top": first, "bottom": second} if k % 2 == 0 else {"top": second, "bottom": first})
    return heads


def draw_string_row(canvas, devices):
    """The two 25 kOhm strings in one row turned on its side, heads left and
    right. Links between neighbours are met1 bridges, the others met2 tracks
    beyond the heads. Returns the global via points of the outer nets."""
    count = len(STRING_ORDER.split())
    canvas.trans = db.Trans(db.Trans.R270, STRING_X, STRING_Y)
    units, spare = draw_resistor_row(canvas, 0, 0, STRING_W, STRING_L, count, dummies=1)
    heads = string_heads(devices)
    height = resistor_height(STRING_L)
    outer = {}
    for side, sign, edge in (("bottom", -1, 0), ("top", 1, height)):
        by_net = {}
        for at, unit in enumerate(units):
            by_net.setdefault(heads[at][side], []).append(at)
        track = edge + sign * TRACK_OUT
        for net, places in by_net.items():
            boxes = [getattr(units[at], side) for at in places]
            if len(places) == 1:
                x = units[places[0]].centre
                end = edge + sign * STRAP_OUT
                canvas.box("met1", x - 150, min(boxes[0][1], end), x + 150, max(boxes[0][3], end))
                outer[net] = (x, end)
                continue
            if places[1] - places[0] == 1:
                canvas.box("met1", boxes[0][0], boxes[0][1], boxes[1][2], boxes[0][3])
                continue
            for at, box in zip(places, boxes):
                x = units[at].centre
                canvas.box("met1", x - 150, min(box[1], track), x + 150, max(box[3], track))
                via(canvas, "via", x, track)
            canvas.box("met2", units[places[0]].centre - 145, track - 150, units[places[-1]].centre + 145, track + 150)
    for dummy in spare:
        y1 = -RES_TO_TAP
        strap = draw_tap(canvas, dummy.x0 - 200, y1 - TAP_WIDTH, dummy.x1 + 200, y1)
        canvas.box("met1", dummy.bottom[0], strap[1], dummy.bottom[2], dummy.bottom[3])
    trans = canvas.trans
    canvas.trans = db.Trans()
    return {net: ((trans * db.Point(*point)).x, (trans * db.Point(*point)).y) for net, point in outer.items()}


# =============================================================================
# Tap tree
# =============================================================================

def level_y(level):
    return FIRST_LEVEL - (level - 1) * LEVEL_PITCH


def draw_tree(canvas, units, selector, inverter):
    """Selectors in one row a level below the trim row, and each level's
    inverter at the row's left end. A parent sits at its right child's x, so
    that the root and FB come out at the right end beside the capacitor, and
    each channel needs one track. Returns the x of each level's selectors."""
    xs = {1: [units[2 * j].x0 + CELL_INSET for j in range(TRIM_UNITS // 2)]}
    for level in range(2, LEVELS + 1):
        xs[level] = xs[level - 1][1::2]

    for level in range(1, LEVELS + 1):
        y = level_y(level)
        for x in xs[level]:
            place(canvas, selector, x, y)
        place(canvas, inverter, INVERTER_X, y)
        right = xs[level][-1] + SEL_WIDTH + 300
        canvas.box("met1", PIN_X, y + S_LINE[0], right, y + S_LINE[1])
        canvas.box("met1", INVERTER_X + INV_OUT_X - 100, y + SB_LINE[0], right, y + SB_LINE[1])
        draw_tap(canvas, PIN_X + 400, y + ROW_TAP[0], right, y + ROW_TAP[1])
        via(canvas, "via", INVERTER_X + INV_VSS_X, y + sum(ROW_TAP) // 2)

    # taps to the first level
    y_first = level_y(1)
    for j, x in enumerate(xs[1]):
        top, bottom = units[2 * j].top, units[2 * j].bottom
        for net, head in (("A0", top), ("A1", bottom)):
            x_pin = x + SEL_STRIPS[net]
            y_head = middle(head)
            via(canvas, "via", x_pin, y_head)
            canvas.box("met2", x_pin - 145, y_first + SEL_VIA_Y[net], x_pin + 145, y_head)

    # each level's outputs to the next level's inputs
    for level in range(1, LEVELS):
        y, y_next = level_y(level), level_y(level + 1)
        y_track = y + sum(TRACK) // 2
        for j, parent in enumerate(xs[level + 1]):
            for child, pin in ((xs[level][2 * j], "A0"), (xs[level][2 * j + 1], "A1")):
                x_out, x_in = child + SEL_STRIPS["Y"], parent + SEL_STRIPS[pin]
                via(canvas, "via", x_out, y_track)
                via(canvas, "via", x_in, y_track)
                canvas.box("met2", x_out - 145, y_track, x_out + 145, y + SEL_VIA_Y["Y"])
                canvas.box("met2", x_in - 145, y_next + SEL_VIA_Y[pin], x_in + 145, y_track)
                canvas.box("met1", min(x_out, x_in) - 145, y + TRACK[0], max(x_out, x_in) + 145, y + TRACK[1])
    return xs


# =============================================================================
# Speed-up capacitor
# =============================================================================

def draw_mim(canvas, w_um, l_um, x0, y0):
    """Plates of one MIM, capm lower-left at (x0, y0); the bottom plate reaches
    MIM_EXIT further to the left for its via2. Returns the capm box."""
    w, l = snap(w_um), snap(l_um)
    canvas.box("capm", x0, y0, x0 + w, y0 + l)
    canvas.box("met4", x0, y0, x0 + w, y0 + l)
    for x in range(x0 + 500, x0 + w - 600, MIM_VIA3):
        for y in range(y0 + 500, y0 + l - 600, MIM_VIA3):
            canvas.box("via3", x, y, x + 200, y + 200)
    canvas.box("met3", x0 - MIM_PLATE - MIM_EXIT, y0 - MIM_PLATE, x0 + w + MIM_PLATE, y0 + l + MIM_PLATE)
    return x0, y0, x0 + w, y0 + l


# =============================================================================
# Cell
# =============================================================================

def draw():
    ports, devices = read_cell(NAME)
    canvas = Canvas(NAME)
    selector = sub_canvas(canvas, f"{NAME}_sel")
    draw_selector(selector)
    inverter = sub_canvas(canvas, f"{NAME}_bit")
    draw_inverter(inverter)

    units = draw_trim_row(canvas)
    xs = draw_tree(canvas, units, selector, inverter)
    outer = draw_string_row(canvas, devices)

    # supplies on met2 columns through the inverters' taps
    y_low, y_high = level_y(LEVELS) + ROW_TAP[0], level_y(1) + 1200
    for net, x in (("VSS", INVERTER_X + INV_VSS_X), ("VIN", INVERTER_X + INV_VIN_X)):
        canvas.box("met2", x - 145, y_low, x + 145, y_high)
    labels = {"VSS": ("met2", INVERTER_X + INV_VSS_X - 145, y_low, INVERTER_X + INV_VSS_X + 145, y_low + 800),
              "VIN": ("met2", INVERTER_X + INV_VIN_X - 145, y_low, INVERTER_X + INV_VIN_X + 145, y_low + 800)}

    # string row to the trim row and VSS, on met3 over the row
    tap0_x, tap0_y = outer["tap0"]
    vss_x, vss_y = outer["VSS"]
    head = units[0].top
    for x, y in (outer["tap0"], outer["VSS"]):
        stack(canvas, x, y, "met1", "met3")
    x_tap0 = units[0].x0 + 1500
    stack(canvas, x_tap0, middle(head), "met1", "met3")
    canvas.box("met3", x_tap0 - 165, tap0_y - 165, tap0_x + 165, tap0_y + 165)
    canvas.box("met3", x_tap0 - 165, middle(head), x_tap0 + 165, tap0_y)
    vss_column = INVERTER_X + INV_VSS_X
    canvas.box("met3", vss_column - 165, vss_y - 165, vss_x + 165, vss_y + 165)
    canvas.box("met3", vss_column - 165, y_high - 400, vss_column + 165, vss_y)
    canvas.box("met2", vss_column - 145, y_high - 400, vss_column + 145, y_high)
    via(canvas, "via2", vss_column, y_high - 200)

    # tapbase down to the last trim unit on met4
    base_x, base_y = outer["tapbase"]
    head = units[-1].top
    y_head = middle(head)
    x_base = units[-1].x1 - 500
    stack(canvas, base_x, base_y, "met1", "met4")
    stack(canvas, x_base, y_head, "met1", "met4")
    canvas.box("met4", base_x - 165, base_y - 165, x_base + 165, base_y + 165)
    canvas.box("met4", x_base - 165, y_head, x_base + 165, base_y)

    # speed-up capacitor, FB on the bottom plate and VOUT on the top plate
    mim = devices["xcs"]
    y_fb = level_y(LEVELS) + sum(TRACK) // 2
    capm = draw_mim(canvas, mim.size["w"], mim.size["l"], MIM_X, y_fb - 1000)
    x_fb = xs[LEVELS][0] + SEL_STRIPS["Y"]
    canvas.box("met2", x_fb - 145, y_fb - 150, x_fb + 145, level_y(LEVELS) + SEL_VIA_Y["Y"])
    canvas.box("met2", x_fb - 145, y_fb - 150, MIM_X - MIM_PLATE - MIM_EXIT // 2 + 145, y_fb + 150)
    via(canvas, "via2", MIM_X - MIM_PLATE - MIM_EXIT // 2, y_fb)

    vout_x, vout_y = outer["VOUT"]
    stack(canvas, vout_x, vout_y, "met1", "met4")
    x_drop = (capm[0] + capm[2]) // 2 // GRID * GRID
    edge = capm[2] + MIM_PLATE + MIM_EXIT
    canvas.box("met4", vout_x - 165, vout_y - 500, edge, vout_y + 500)
    canvas.box("met3", capm[2], capm[1] - MIM_PLATE, edge, capm[1] + 1200)
    canvas.box("met4", x_drop - 500, capm[3], x_drop + 500, vout_y)

    # ports
    labels["VOUT"] = ("met4", edge - 1000, vout_y - 500, edge, vout_y + 500)
    labels["FB"] = ("met3", edge - 1000, capm[1] - MIM_PLATE, edge, capm[1] + 1200)
    for level in range(1, LEVELS + 1):
        y = level_y(level)
        labels[f"TRIM{level - 1}"] = ("met1", PIN_X, y + S_LINE[0], PIN_X + 600, y + S_LINE[1])
    if sorted(labels) != sorted(ports):
        sys.exit(f"{NAME}: labels {sorted(labels)} differ from the ports {sorted(ports)}")
    for net, (metal, *box) in labels.items():
        canvas.label(metal, net, *box)

    canvas.save()


if __name__ == "__main__":
    draw()
