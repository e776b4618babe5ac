import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (31, 0)}
WIDTH = 1000

view = pya.LayoutView()
view.load_layout("build/gds/cdac_side.gds", False)
view.load_layer_props(PROPERTIES)
for entry in view.each_layer():
    entry.visible = (entry.source_layer, entry.source_datatype) in SHOWN
view.max_hier()
extent = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(extent)
os.makedirs("doc", exist_ok=True)
view.save_image(os.environ.get("PLOT", "doc/cdac_side.png"), WIDTH, round(WIDTH * extent.height() / extent.width()))
