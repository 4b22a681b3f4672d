"""Generates doc/layout/wlr.png, a picture of the drawn WLR, from build/layout/wlr.gds."""

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/wlr.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout/wlr.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# The picture keeps the cell's aspect, 900 pixels tall
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.resize(width, height)
view.zoom_fit()

os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, width, height)
