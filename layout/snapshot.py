import os
import sys

import pya

GDS = globals().get("gds") or sys.argv[1]
PNG = globals().get("png") or sys.argv[2]
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(LYP)
view.max_hier()
# labels only clutter the picture at this scale
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 900, 620)
print(f"wrote {PNG}")
