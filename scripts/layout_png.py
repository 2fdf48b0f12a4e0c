# Generates doc/column_core_layout.png from build/column_core.gds.
# Run from the project root: klayout -zz -r scripts/layout_png.py
import os

import pya

pdk = os.environ["PDK_ROOT"]
view = pya.LayoutView()
view.load_layout("build/column_core.gds", True)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/column_core_layout.png", 1600, 420)
