import sys

import klayout.lay

gds, png = sys.argv[1:3]
view = klayout.lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 500)
