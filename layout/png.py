# Generates doc/ldo_core.png, the picture of the drawn core, from the GDS that layout/ldo_core.tcl writes.
# Run: $PYTHON_EXE layout/png.py build/layout/ldo_core.gds doc/ldo_core.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 700)
