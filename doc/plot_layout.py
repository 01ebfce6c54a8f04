import argparse
import os

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("--gds", default="build/layout/hawref_core.gds")
parser.add_argument("--out", default="doc/layout.png")
parser.add_argument("--width", type=int, default=1400)
args = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(args.gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0)
view.zoom_box(box)
view.save_image(args.out, args.width, round(args.width * box.height() / box.width()))
