"""Picture of a drawn cell: python3 picture.py CELL.gds OUT.png"""
import os
import sys

import klayout.lay as lay

WIDTH = 1200

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width()) + 1
view.save_image(sys.argv[2], WIDTH, height)
