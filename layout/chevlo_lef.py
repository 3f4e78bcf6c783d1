#!/usr/bin/env python3
# =============================================================================
# chevlo_lef.py : LEF abstract of a drawn cell
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# --- Routing layers and their GDS numbers -------------------------------------------
METALS = [("li1", 67), ("met1", 68), ("met2", 69), ("met3", 70), ("met4", 71), ("met5", 72)]
DRAWING, PIN, LABEL = 20, 16, 5

# --- Pin use and direction -----------------------------------------------------------
PINS = {
    "VIN":   ("INOUT",  "POWER"),
    "VSS":   ("INOUT",  "GROUND"),
    "VOUT":  ("OUTPUT", "POWER"),
    "VREF":  ("INPUT",  "ANALOG"),
    "READY": ("OUTPUT", "SIGNAL"),
}
DEFAULT_PIN = ("INPUT", "SIGNAL")


def microns(value, dbu):
    return f"{value * dbu:.3f}"


def rect(box, dbu):
    return "RECT " + " ".join(microns(v, dbu) for v in (box.left, box.bottom, box.right, box.top)) + " ;"


def pins_of(layout, cell):
    """Pin boxes of the cell's own labels, by net and metal."""
    pins = {}
    for name, number in METALS:
        shapes = cell.shapes(layout.layer(number, PIN))
        texts = [shape.text for shape in cell.shapes(layout.layer(number, LABEL)).each() if shape.is_text()]
        for shape in shapes.each():
            box = shape.bbox()
            nets = {text.string for text in texts if box.contains(text.trans.disp)}
            if len(nets) != 1:
                sys.exit(f"{cell.name}: pin box {box} on {name} holds labels {sorted(nets) or 'none'}")
            pins.setdefault(nets.pop(), []).append((name, number, box))
    return pins


def write_lef(name, gds, lef, ports):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"{gds}: no cell {name}")
    dbu = layout.dbu
    frame = cell.bbox()
    if frame.left != 0 or frame.bottom != 0:
        sys.exit(f"{name}: the cell's lower left is at {frame.p1}, not at the origin")
    pins = pins_of(layout, cell)
    missing = [port for port in ports if port not in pins]
    if missing or set(pins) - set(ports):
        sys.exit(f"{name}: pins {sorted(pins)} against ports {ports}")

    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {microns(frame.width(), dbu)} BY {microns(frame.height(), dbu)} ;",
             "  SYMMETRY X Y ;"]
    for port in ports:
        direction, use = PINS.get(port, DEFAULT_PIN)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, _, box in pins[port]:
            lines += [f"      LAYER {metal} ;", f"        {rect(box, dbu)}"]
        lines += ["    END", f"  END {port}"]

    # Everything drawn on a routing layer but the pins is an obstruction.
    lines.append("  OBS")
    for metal, number in METALS:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(number, DRAWING))).merged()
        for _, layer, box in (pin for boxes in pins.values() for pin in boxes):
            if layer == number:
                drawn -= db.Region(box)
        if drawn.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {rect(piece.bbox(), dbu)}" for piece in drawn.decompose_trapezoids_to_region().each()]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text("\n".join(lines))
    print(f"{name}: wrote {lef.relative_to(ROOT)}, {len(pins)} pins")


if __name__ == "__main__":
    top_ports = "VIN VSS VREF RANGE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VOUT READY".split()
    write_lef("chevlo", OUT / "chevlo.gds", OUT / "chevlo.lef", top_ports)
