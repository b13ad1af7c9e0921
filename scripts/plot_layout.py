# ----------------------------------------------------------------------
# plot_layout.py  small pictures of the drawn integrators
# ----------------------------------------------------------------------
# Run inside KLayout (make layout-plots), after make layout.
import os
import sys

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
CELLS = ["integrator_c1", "integrator_l2", "integrator_c3"]

for cell in CELLS:
    source = f"build/layout/{cell}.gds"
    if not os.path.isfile(source):
        sys.exit(f"{source}: no such file, run make layout first")
    view = pya.LayoutView()
    view.load_layout(source, True)
    view.max_hier()
    view.load_layer_props(LAYERS)
    view.zoom_fit()
    view.save_image(f"doc/layout_{cell}.png", 900, 620)
