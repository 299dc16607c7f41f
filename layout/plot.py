"""Generates doc/dline_layout.png from build/layout/dline.gds: python3 layout/plot.py [GDS] [PNG]"""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dline.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/dline_layout.png"
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
properties = os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Metal5 and the top plates would hide the transistors, so of the capacitors only the MIM outlines are drawn.
for layer in view.each_layer():
    hidden = layer.source_layer in (67, 126, 129, 125, 40, 51, 63) or layer.source_datatype != 0
    layer.visible = not hidden
    if layer.source_layer == 36:
        layer.dither_pattern = 1
        layer.frame_color = 0xC00000
        layer.width = 2
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(png, width, int(width * box.height() / box.width()) + 20)
