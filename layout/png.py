import glob
import os
import sys

import pya

# every drawn block: build/layout/hyddcc_NAME.gds to doc/NAME_layout.png
sources = sorted(glob.glob("build/layout/hyddcc_*.gds"))
if not sources:
    sys.exit("png.py: no GDS under build/layout, run make layout first")

for gds in sources:
    name = os.path.basename(gds)[len("hyddcc_"):-len(".gds")]
    png = f"doc/{name}_layout.png"
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1000 if box.width() >= box.height() else round(1000 * box.width() / box.height())
    view.save_image(png, width, round(width * box.height() / box.width()))
    print(f"png.py: wrote {png}")
