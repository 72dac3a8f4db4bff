# ------------------------------------------------------------------------------
# plot_layout.py  -  PNG of the drawn stage-1 core, KLayout API
# ------------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()

# Portrait cell, so the height sets the resolution
box = view.active_cellview().cell.dbbox()
height = 1400
width = int(height * box.width() / box.height()) + 1
view.save_image_with_options(png, width, height, 0, 0, 0, box, True)
