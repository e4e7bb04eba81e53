# PNG views of the drawn core for the documents
import os

import pya

TECH = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for name in ("trim", "res1", "ota"):
    source = os.path.join("build", "core", name + ".gds")
    if not os.path.exists(source):
        continue
    view = pya.LayoutView()
    view.load_layout(source, "sg13g2", True)
    view.load_layer_props(TECH)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join("doc", "layout_" + name + ".png"), 900, 900)
