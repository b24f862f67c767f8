# Generates doc/core_layout.png, the four drawn core cells side by side (left to
# right as in CELLS), from build/layout/*.gds. Needs a Python with the klayout module.
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ["ota", "output_stage", "replica_sense", "comparator"]
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
x = 0
for name in CELLS:
    source = db.Layout()
    source.read(os.path.join("build", "layout", f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 15000

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.load_layer_props(PROPERTIES)
view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
view.max_hier()
view.zoom_fit()
view.save_image(os.path.join("doc", "core_layout.png"), 1200, 520)
