"""A PNG of a drawn cell with the kit's layer colours: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG."""

import os

import pya

WIDTH = 1000
HEIGHT = 1000

# drawn layers only, so that PCell markers and labels do not hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0),
         (67, 0), (36, 0), (125, 0), (126, 0), (8, 25), (30, 25)}


def main():
    view = pya.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("text-font", "1")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


main()
