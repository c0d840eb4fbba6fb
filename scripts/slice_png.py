#!/usr/bin/env python3
import os

import klayout.lay as lay

GDS = "build/gds/slice.gds"
PNG = os.environ.get("SLICE_PNG", "doc/slice_layout.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0), (49, 0), (50, 0), (36, 0)}

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, int(os.environ.get("SLICE_PNG_WIDTH", "500")), int(os.environ.get("SLICE_PNG_HEIGHT", "1000")))
print(f"slice_png: wrote {PNG}")
