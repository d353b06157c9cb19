# SABIT core layout picture
import sys
import os
import klayout.db as db
import klayout.lay as lay

out, gdss = sys.argv[1], sys.argv[2:]
if not gdss:
    sys.exit("png.py: no GDS given")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(lyp):
    sys.exit("png.py: no layer properties at " + lyp)

# the two cells side by side, 10 um apart, in one layout
top = db.Layout()
tc = top.create_cell("sabit_core")
x = 0.0
for g in gdss:
    if not os.path.isfile(g):
        sys.exit("png.py: no GDS " + g)
    src = db.Layout()
    src.read(g)
    cell = src.top_cell()
    box = cell.dbbox()
    new = top.create_cell(cell.name)
    new.copy_tree(cell)
    tc.insert(db.DCellInstArray(new.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

view = lay.LayoutView()
view.load_layer_props(lyp)
idx = view.create_layout(False)
view.cellview(idx).layout().assign(top)
view.cellview(idx).cell = view.cellview(idx).layout().cell("sabit_core")
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
view.save_image(out, 900, 450)
