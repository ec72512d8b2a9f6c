# Generates doc/plots/core_layout.png from build/layout/core.gds: klayout -zz -r doc/plots/core_layout.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build", "layout", "core.gds")
PNG = os.path.join(ROOT, "doc", "plots", "core_layout.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 1400, 560)
print(f"wrote {PNG}")
