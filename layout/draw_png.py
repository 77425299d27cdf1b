# ============================================================================
# draw_png.py  picture of a built layout for the documents
# ============================================================================
# klayout -zz -r layout/draw_png.py -rd gds=build/gds/CELL.gds -rd png=doc/layout_CELL.png [-rd width=W -rd height=H]

import os
import sys

import pya

WIDTH  = int(globals().get("width", 900))
HEIGHT = int(globals().get("height", 400))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("draw_png: give -rd gds=FILE -rd png=FILE")
if not os.path.exists(gds):
    sys.exit(f"draw_png: {gds} is missing; run make layout")
if not os.path.exists(LAYERS):
    sys.exit(f"draw_png: {LAYERS} is missing")

# ---- view of the top cell, every level ----
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"draw_png: {png} written")
