# ------------------------------------------------------------------------------
# plot_column.py    picture of the drawn bit column for the docs
# ------------------------------------------------------------------------------
# Writes doc/column_layout.png from build/gds/column.gds. Run by $PYTHON_EXE.

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build/gds/column.gds")
PNG = os.path.join(ROOT, "doc/column_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()

# the column is tall and narrow, so the picture is too
box = view.cellview(0).cell.dbbox()
width = 180
height = round(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(PNG, width, height)
print(f"wrote {PNG}, {width} x {height} pixels")
