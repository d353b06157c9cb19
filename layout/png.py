# SABIT layout picture
import sys
import os
import klayout.db as db
import klayout.lay as lay

GAP = 10.0
WIDTH_PX = 900

out, gdss = sys.argv[1], sys.argv[2:]
if not gdss:
    sys.exit("png.py: no GDS given")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(lyp):
    sys.exit("png.py: no layer properties at " + lyp)

# the cells in the order given, left to right, GAP um apart; a row ends where the next cell would run
# past the widest cell
top = db.Layout()
tc = top.create_cell("sabit_leaves")
cells = []
for g in gdss:
    if not os.path.isfile(g):
        sys.exit("png.py: no GDS " + g)
    src = db.Layout()
    src.read(g)
    cell = src.top_cell()
    new = top.create_cell(cell.name)
    new.copy_tree(cell)
    cells.append((new, cell.dbbox()))
row_max = max(box.width() for _c, box in cells)
x, y, row_h = 0.0, 0.0, 0.0
for new, box in cells:
    if x > 0 and x + box.width() > row_max:
        x, y, row_h = 0.0, y - row_h - GAP, 0.0
    tc.insert(db.DCellInstArray(new.cell_index(), db.DTrans(x - box.left, y - box.top)))
    x += box.width() + GAP
    row_h = max(row_h, box.height())

view = lay.LayoutView()
view.load_layer_props(lyp)
idx = view.create_layout(False)
view.cellview(idx).layout().assign(top)
view.cellview(idx).cell = view.cellview(idx).layout().cell("sabit_leaves")
view.add_missing_layers()
view.max_hier()
view.zoom_fit()
all_box = tc.dbbox()
height_px = max(200, int(WIDTH_PX * all_box.height() / all_box.width()))
view.save_image(out, WIDTH_PX, height_px)
