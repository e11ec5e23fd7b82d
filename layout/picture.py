#!/usr/bin/env python3
# ---------------------------------------------------------------- picture.py
# Plot of the drawn core for the datasheet

import os
import sys

import klayout.lay as lay

# image width in pixels, and the drawing layers shown (GDS layer/datatype)
WIDTH = 600
SHOWN = ["64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    for layer in view.each_layer():
        source = f"{layer.source_layer}/{layer.source_datatype}"
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
