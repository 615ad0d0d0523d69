#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_layout.py  picture of the core's layout for the datasheet
# ----------------------------------------------------------------------------
"""Draws doc/plots/core_layout.png from the GDS that `make layout` writes.

    $PYTHON_EXE doc/plots/core_layout.py [GDS] [PNG]

Prints the core's bounding box and area (um2)."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else str(Path(__file__).resolve().parent / "core_layout.png")

# SKY130 GDS layers drawn, back to front
layers = [
    ("nwell", 64, 20, 0xa0a0ff, 2),
    ("diff", 65, 20, 0x40c040, 0),
    ("tap", 65, 44, 0x208020, 0),
    ("poly", 66, 20, 0xe03030, 0),
    ("li", 67, 20, 0xc080ff, 2),
    ("met1", 68, 20, 0x4080ff, 2),
    ("met2", 69, 20, 0xff60a0, 2),
    ("met3", 70, 20, 0x30c0c0, 2),
    ("capm", 89, 44, 0xffc040, 2),
    ("met4", 71, 20, 0x909090, 2),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for name, layer, datatype, color, pattern in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = color
    props.frame_color = color
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 900, 900)

top = view.cellview(index).layout().top_cell()
box = top.dbbox()
print(f"core bounding box {box.width():.2f} x {box.height():.2f} um, area {box.area():.0f} um2")
