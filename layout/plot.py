# Generates doc/opamp_layout.png from build/layout/opamp.gds, in the kit's layer colours.
import os
import sys

import pya

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/opamp.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/opamp_layout.png"
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 900, 800)
print(PNG)
