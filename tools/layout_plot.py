"""Writes a small PNG of a drawn block. Run as: klayout -zz -r tools/layout_plot.py -rd gds=GDS -rd png=PNG"""

import pya

WIDTH = 800
HEIGHT = 500

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821, set by klayout -rd
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821
