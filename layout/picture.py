"""Generates a PNG picture of a drawn cell from its GDS: layout/picture.py CELL.gds CELL.png."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# The picture keeps the cell's aspect, 900 pixels tall
box = view.active_cellview().cell.dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
view.resize(width, height)
view.zoom_fit()

os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, width, height)
