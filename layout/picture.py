"""Render a GDS or Magic layout to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

layout, picture = sys.argv[1], sys.argv[2]
if layout.endswith(".mag"):
    layout = layout[:-4] + ".gds"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(layout, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the row is long and low, so the picture keeps its aspect
box = view.cellview(0).layout().top_cell().dbbox()
width = 1400
height = int(width * box.height() / box.width()) + 20
view.save_image(picture, width, height)
