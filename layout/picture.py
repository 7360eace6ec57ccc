# run by klayout -zz: a PNG of the core with the kit's layer colours
import os

import pya

gds, png = os.environ["CORE_GDS"], os.environ["CORE_PNG"]
width = int(os.environ.get("CORE_WIDTH", "900"))
properties = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(png, width, int(width * box.height() / box.width()))
