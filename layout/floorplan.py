#!/usr/bin/env python3
"""Floor plan figure of the drawn mixer core, rendered from build/gds/mixer_core.gds.

Generates doc/figures/mixer_core_floorplan.png (make floorplan, with $PYTHON_EXE)."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/figures/mixer_core_floorplan.png"
LYP = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# the layers that show the plan: wells, diffusion, poly, the metals and the MIM
SHOWN = {(64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
layout = db.Layout()
layout.read(GDS)
box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
height = 800
width = int(height * box.width() / box.height())
view.resize(width, height)
view.zoom_box(box)
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
view.save_image(PNG, width, height)
print(f"floor plan: {PNG}")
