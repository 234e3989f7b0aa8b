"""Render the read column GDS as a PNG, turned on its side to fit a page."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Place the column turned on its side, foot to the left, in a fresh top cell
layout = db.Layout()
layout.read(gds)
column = layout.cell("read_column")
page = layout.create_cell("read_column_page")
page.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270, 0, 0)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.create_layout(False)
view.cellview(index).layout().assign(layout)
view.cellview(index).set_cell_name("read_column_page")
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 150)
