"""The drawn strongarm core as a small PNG, run in KLayout's batch mode (klayout -zz -r)."""
import os

import pya

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 800

# The globals gds and png come from klayout's -rd options.
view = pya.LayoutView()
view.set_config("drawing-workers", "1")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
