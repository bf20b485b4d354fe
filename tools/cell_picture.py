# KLayout batch script: draws the top cell of a GDS as a PNG with the kit's layer colours.
# klayout -zz -r tools/cell_picture.py -rd gds=build/gds/CELL.gds -rd png=build/doc/CELL.png [-rd pixels_per_micron=N]
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
layout = view.cellview(0).layout()
box = layout.top_cell().bbox()
pixels_per_micron = int(globals().get("pixels_per_micron", 160))
width = int(box.width() * layout.dbu * pixels_per_micron) + 40
height = int(box.height() * layout.dbu * pixels_per_micron) + 40
view.save_image(png, width, height)
print(f"{png}: {width} x {height} pixels")
