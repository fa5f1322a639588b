import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# the pcells' device names would cover the drawing, so texts are hidden
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
view.zoom_fit()
view.save_image(png, 900, 700)
