import os
import sys
import tempfile

import klayout.db
import klayout.lay

HEIGHT = 600
GAP_UM = 20

png, *sources = sys.argv[1:]
if not sources:
    raise SystemExit("usage: layout.py PNG GDS [GDS ...]")

# one sheet: each block's top cell placed left to right, bottoms aligned, in the order given
sheet = klayout.db.Layout()
top = sheet.create_cell("sheet")
x = 0.0
for path in sources:
    block = klayout.db.Layout()
    block.read(path)
    cell = block.top_cell()
    target = sheet.create_cell(cell.name)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(klayout.db.DCellInstArray(target.cell_index(), klayout.db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

with tempfile.TemporaryDirectory() as folder:
    merged = os.path.join(folder, "sheet.gds")
    sheet.write(merged)
    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(merged, 0)
    view.max_hier()
    view.zoom_fit()

    # the image takes the sheet's own aspect, with room for the scale bar
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, int(HEIGHT * box.width() / box.height()) + 120, HEIGHT)
