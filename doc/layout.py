import sys

import klayout.db
import klayout.lay

HEIGHT = 1000

gds, png = sys.argv[1:3]
view = klayout.lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()

# the image takes the cell's own aspect, with room for the scale bar
box = view.cellview(0).layout().top_cell().dbbox()
view.save_image(png, int(HEIGHT * box.width() / box.height()) + 120, HEIGHT)
