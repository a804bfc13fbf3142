"""Core layout picture"""

import sys

import klayout.db as db
import klayout.lay as lay

# Tech colours are not needed for a review picture: each layer gets the
# viewer's default style, and the cells are drawn side by side.
target, sources = sys.argv[1], sys.argv[2:]
if not sources:
    sys.exit("usage: snapshot.py OUT.png CELL.gds ...")

merged = db.Layout()
top = merged.create_cell("tamis_core")
x = 0.0
for source in sources:
    print(f"reading {source}")
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    copy = merged.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.dbbox()
    top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 5.0

path = "build/layout/core_snapshot.gds"
merged.write(path)
view = lay.LayoutView()
view.load_layout(path, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(target, 1600, 900)
print(f"wrote {target}")
