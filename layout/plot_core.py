#!/usr/bin/env python3
# ==============================================================================
# plot_core.py  picture of the drawn core for the documents
# ==============================================================================

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
SOURCE = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
PICTURE = sys.argv[2] if len(sys.argv) > 2 else "doc/figures/core_layout.png"
WIDTH = 1400

view = lay.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# PCell annotations and markers would cover the devices at this scale
HIDDEN = {51, 52, 63, 26, 36, 40, 111, 128}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if properties.source_layer in HIDDEN or properties.source_datatype not in (0, 25):
        properties.visible = False
    layer.next()
view.zoom_fit()

area = view.active_cellview().cell.dbbox()
height = round(WIDTH * area.height() / area.width())
os.makedirs(os.path.dirname(PICTURE) or ".", exist_ok=True)
view.save_image_with_options(PICTURE, WIDTH, height, 0, 0, 0, area.enlarged(2, 2), False)
print(f"{PICTURE}: {WIDTH} x {height}")
