#!/usr/bin/env python3
# =============================================================================
# chevlo_png.py : generates the layout PNGs in doc/
# =============================================================================

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# layer, colour, dither pattern; drawn bottom up
STYLE = [
    ((64, 20), 0xA0A0A0, 1), ((65, 20), 0x20B020, 0), ((65, 44), 0x108010, 0),
    ((66, 20), 0xD02020, 0), ((67, 20), 0x8040C0, 1), ((68, 20), 0x2060E0, 1),
    ((69, 20), 0xE08020, 1), ((70, 20), 0x20C0C0, 1), ((89, 44), 0xC0C020, 1),
    ((71, 20), 0xE040A0, 1),
]


def render(cell, longest=1600):
    source = ROOT / "build" / "layout" / f"{cell}.gds"
    if not source.exists():
        sys.exit(f"{source.relative_to(ROOT)} is missing: run layout/chevlo_layout.py first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(source), True)
    for (layer, datatype), colour, pattern in STYLE:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = longest / max(box.width(), box.height())
    target = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image(str(target), round(box.width() * scale), round(box.height() * scale))
    print(f"wrote {target.relative_to(ROOT)}")


if __name__ == "__main__":
    for name in sys.argv[1:] or ["chevlo_ea", "chevlo_comp", "chevlo_bias", "chevlo_pass", "chevlo_div", "chevlo"]:
        render(name)
