#!/usr/bin/env python3
# =============================================================================
# chevlo_resistor.py : res_high_po units, rows and substrate taps
# =============================================================================

import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from chevlo_layout import CONT, GRID, IMPLANT, RING_TAP, snap  # noqa: E402

# --- Rules in nm, as the kit's generator draws them --------------------------------
# The body runs along y. The poly.res marker is the netlist's l, and the head
# contact slots start at its edge, so that Magic reads the same l back.
RES_HEAD      = 2080    # poly beyond the marker, 2 um slot and 80 nm end
RES_SLOT      = 190     # licon slot width, 2 um long
RES_SLOT_LONG = 2000
RES_SLOT_GAP  = 520
RES_SLOT_EDGE = 80
RES_LI_INTO   = 80      # head li reaches into the marker
RES_M1_INTO   = 25
RES_M1_SIDE   = 20
RES_GAP       = 480     # poly to poly in a row
RES_PSDM      = 110
RES_NPC       = 95
RES_RPM       = 200
RPM_MIN       = 1270
RES_TO_TAP    = 1000    # poly to substrate tap, poly.9 wants 0.48 um
MCON          = 170
MCON_PITCH    = 360
TAP_WIDTH     = RING_TAP


@dataclass
class Resistor:
    """One drawn unit. Heads are met1 boxes (x0, y0, x1, y1); bottom is the
    head at low y."""
    x0: int
    x1: int
    bottom: tuple
    top: tuple
    dummy: bool = False

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2


def resistor_height(l_um):
    return snap(l_um) + 2 * RES_HEAD


def resistor_pitch(w_um, gap=RES_GAP):
    return snap(w_um) + gap


def slot_lefts(x0, x1):
    count = max(1, (x1 - x0 - 2 * RES_SLOT_EDGE + RES_SLOT_GAP) // (RES_SLOT + RES_SLOT_GAP))
    span = count * RES_SLOT + (count - 1) * RES_SLOT_GAP
    start = x0 + (x1 - x0 - span) // 2 // GRID * GRID
    return [start + k * (RES_SLOT + RES_SLOT_GAP) for k in range(count)]


def draw_head(canvas, x0, x1, edge, sign):
    """Slots, li, mcon and met1 of the head whose marker edge is at y = edge,
    with the poly beyond it on the side of sign. Returns the met1 box."""
    far = edge + sign * RES_HEAD
    for left in slot_lefts(x0, x1):
        canvas.box("licon", left, edge, left + RES_SLOT, edge + sign * RES_SLOT_LONG)
    canvas.box("li", x0, edge - sign * RES_LI_INTO, x1, far)
    m1 = (x0 + RES_M1_SIDE, min(edge - sign * RES_M1_INTO, far - sign * 30),
          x1 - RES_M1_SIDE, max(edge - sign * RES_M1_INTO, far - sign * 30))
    canvas.box("met1", *m1)
    low, high = sorted((edge + sign * 10, far - sign * 100))
    canvas.cuts("mcon", m1[0], low, m1[2], high, MCON, MCON_PITCH, 30, 0)
    return m1


def draw_body(canvas, x, y, w_um, l_um):
    """Poly, marker and heads of one unit, poly lower-left at (x, y), without
    implants."""
    w, l = snap(w_um), snap(l_um)
    y_body = y + RES_HEAD
    canvas.box("poly", x, y, x + w, y + l + 2 * RES_HEAD)
    canvas.box("polyres", x, y_body, x + w, y_body + l)
    bottom = draw_head(canvas, x, x + w, y_body, -1)
    top = draw_head(canvas, x, x + w, y_body + l, 1)
    return Resistor(x, x + w, bottom, top)


def draw_implants(canvas, x0, y0, x1, y1):
    """psdm, npc and rpm around the poly box of a unit or a row."""
    canvas.box("psdm", x0 - RES_PSDM, y0 - RES_PSDM, x1 + RES_PSDM, y1 + RES_PSDM)
    canvas.box("npc", x0 - RES_NPC, y0 - RES_NPC, x1 + RES_NPC, y1 + RES_NPC)
    grow_x = max(RES_RPM, (RPM_MIN - (x1 - x0) + 2 * GRID - 1) // 2 // GRID * GRID)
    grow_y = max(RES_RPM, (RPM_MIN - (y1 - y0) + 2 * GRID - 1) // 2 // GRID * GRID)
    canvas.box("rpm", x0 - grow_x, y0 - grow_y, x1 + grow_x, y1 + grow_y)


def draw_resistor(canvas, x, y, w_um, l_um):
    """One unit with its own implants, poly lower-left at (x, y)."""
    unit = draw_body(canvas, x, y, w_um, l_um)
    draw_implants(canvas, x, y, x + snap(w_um), y + resistor_height(l_um))
    return unit


def draw_resistor_row(canvas, x, y, w_um, l_um, count, dummies=0, gap=RES_GAP, short_dummies=True):
    """count units of one size left to right with dummies at both ends, under
    one implant box. A dummy's heads are joined on met1 over its body, so the
    caller ties one of them to a net. Returns the units and the dummies."""
    pitch = snap(w_um) + gap
    height = resistor_height(l_um)
    units, spare = [], []
    for k in range(count + 2 * dummies):
        unit = draw_body(canvas, x + k * pitch, y, w_um, l_um)
        if k < dummies or k >= dummies + count:
            unit.dummy = True
            if short_dummies:
                canvas.box("met1", unit.bottom[0], unit.bottom[1], unit.top[2], unit.top[3])
            spare.append(unit)
        else:
            units.append(unit)
    right = x + (count + 2 * dummies) * pitch - gap
    draw_implants(canvas, x, y, right, y + height)
    return units, spare


def row_width(w_um, count, dummies=0, gap=RES_GAP):
    return (count + 2 * dummies) * (snap(w_um) + gap) - gap


# =============================================================================
# Taps
# =============================================================================

def draw_tap(canvas, x0, y0, x1, y1, implant="psdm"):
    """A tap strip with licon, li, mcon and a met1 strap along its length, p+
    on the substrate by default or n+ in a well. Returns the met1 box."""
    canvas.box("tap", x0, y0, x1, y1)
    canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    along_x = x1 - x0 >= y1 - y0
    if along_x:
        middle = (y0 + y1) // 2 // GRID * GRID
        canvas.cuts("licon", x0, middle - CONT // 2, x1, middle + CONT // 2, CONT, 340, 120, 0)
        canvas.box("li", x0, middle - CONT // 2, x1, middle + CONT // 2)
        m1 = (x0, middle - 145, x1, middle + 145)
        canvas.cuts("mcon", x0, middle - CONT // 2, x1, middle + CONT // 2, MCON, MCON_PITCH, 120, 0)
    else:
        middle = (x0 + x1) // 2 // GRID * GRID
        canvas.cuts("licon", middle - CONT // 2, y0, middle + CONT // 2, y1, CONT, 340, 0, 120)
        canvas.box("li", middle - CONT // 2, y0, middle + CONT // 2, y1)
        m1 = (middle - 145, y0, middle + 145, y1)
        canvas.cuts("mcon", middle - CONT // 2, y0, middle + CONT // 2, y1, MCON, MCON_PITCH, 0, 120)
    canvas.box("met1", *m1)
    return m1

