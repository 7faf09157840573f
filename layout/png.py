import os

import pya

# wells, diffusion, poly, resistor bodies, MIM and the wiring metals; the rest only clutters a datasheet figure
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (36, 0), (8, 0), (10, 0), (19, 0), (30, 0)}
WIDTH = 900

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()

for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box)
view.save_image(output, WIDTH, height)
