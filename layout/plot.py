"""Small PNG pictures of the drawn cells, for the documents.

Run with KLayout: klayout -zz -r layout/plot.py -rd gds=build/layout/pixel.gds -rd png=doc/pixel_layout.png
"""

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
pixels = int(size) if "size" in globals() else 800
box = view.active_cellview().cell.dbbox()
view.save_image(png, pixels, max(200, int(pixels * box.height() / box.width())))
