# ============================================================================
# render.py    layout picture for the datasheet
# ============================================================================
# Run through KLayout, which has the kit's layer colours:
#   klayout -zz -rd gds=build/layout/comparator_core.gds -rd png=doc/layout.png -r layout/render.py
import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(png, 520, 1400)  # noqa: F821 (set by -rd)
