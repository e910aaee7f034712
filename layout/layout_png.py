# ==============================================================================
# layout_png.py : small picture of a GDS for the documents
# ==============================================================================
# klayout -zz -r layout/layout_png.py -rd gds=build/gds/awahold_sa.gds -rd png=doc/awahold_sa_layout.png

import os

import pya

gds = globals().get("gds") or "build/gds/awahold_sa.gds"
png = globals().get("png") or "doc/awahold_sa_layout.png"
size = int(globals().get("size") or 800)
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
box = view.box()
height = max(200, int(size * box.height() / max(box.width(), 1e-3)))
view.save_image(png, size, height)
print("wrote " + png)
