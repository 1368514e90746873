"""Render a GDS or Magic layout to a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

layout, picture = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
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

# the picture keeps the layout's aspect
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width()) + 20
view.save_image(picture, width, height)
