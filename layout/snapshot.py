import os

import pya

GDS = globals().get("gds", "build/gds/rotsar_comparator.gds")
PNG = globals().get("png", "layout/rotsar_comparator.png")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 800, 800)
