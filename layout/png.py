import os
import sys

import pya

gds = os.environ.get("CORE_GDS", "build/layout/hyddcc_core.gds")
png = os.environ.get("CORE_PNG", "doc/core_layout.png")
if not os.path.exists(gds):
    sys.exit(f"png.py: {gds} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1000, round(1000 * box.height() / box.width()))
print(f"png.py: wrote {png}")
