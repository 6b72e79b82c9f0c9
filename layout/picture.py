import os

import pya

# A PNG of a drawn block with the kit's layer colours on a white ground:
#   klayout -zz -r layout/picture.py -rd gds=GDS -rd output=PNG [-rd window=X1,Y1,X2,Y2] [-rd width=PIXELS]
# The window is in um of the top cell; without it the whole cell is drawn.

gds = globals()["gds"]
output = globals()["output"]
width = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#000000")
view.set_config("text-font", "1")
view.set_config("default-text-size", "0.4")
view.max_hier()

cell = view.active_cellview().cell
if "window" in globals():
    x1, y1, x2, y2 = (float(value) for value in globals()["window"].split(","))
    box = pya.DBox(x1, y1, x2, y2)
else:
    box = cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
height = int(width * box.height() / box.width())
view.save_image_with_options(output, width, height, 0, 0, 0, box, False)
print(f"picture of {cell.name} written to {output}")
