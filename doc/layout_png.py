"""Renders a drawn cell's GDS to a small PNG for the documents.

Run it with a Python that has the klayout module (/opt/eda/bin/python3 here), after make layout:
    /opt/eda/bin/python3 doc/layout_png.py build/layout/rectifier.gds doc/rectifier_layout.png
"""

import argparse
import sys

import klayout.lay as lay

# SKY130 GDS layer and datatype, fill colour, stipple (0 solid, 1 hollow, 5 hatched)
LAYERS = {
    (64, 18): (0xd8d8d8, 0),  # deep n-well
    (64, 20): (0xa8d8a8, 1),  # n-well
    (65, 20): (0x40a040, 0),  # diffusion
    (65, 44): (0x206020, 0),  # tap
    (66, 20): (0xd03030, 0),  # poly
    (67, 20): (0x9060e0, 5),  # local interconnect
    (68, 20): (0x3070ff, 5),  # metal1
    (69, 20): (0xe040e0, 5),  # metal2
    (70, 20): (0x20b0b0, 5),  # metal3
    (71, 20): (0xf0a000, 5),  # metal4
    (89, 44): (0x806020, 1),  # MIM
}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        style = LAYERS.get((properties.source_layer, properties.source_datatype))
        properties.visible = style is not None
        if style:
            properties.fill_color = properties.frame_color = style[0]
            properties.dither_pattern = style[1]
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, nargs=2, default=(800, 800), metavar=("WIDTH", "HEIGHT"))
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, *arguments.size)
    return 0


if __name__ == "__main__":
    sys.exit(main())
