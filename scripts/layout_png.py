# Core layout picture
# Run as: klayout -zz -r scripts/layout_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

import os
import sys

import pya

layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Check the inputs
for path in (gds, layer_props):
    if not os.path.isfile(path):
        sys.exit(f"layout_png: missing {path}")
print(f"layout_png: drawing {gds}")

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a small picture
view.save_image(png, 900, 700)
print(f"layout_png: wrote {png}")
