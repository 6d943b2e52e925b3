#!/usr/bin/env python3
# ==============================================================================
# layout_png.py : picture of the drawn cell array
# ==============================================================================
"""Run from the project root after make layout: python3 doc/layout_png.py"""

import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers shown
SHOWN = {"64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "70/20", "71/20"}


def main(gds=ROOT / "build/layout/cell_array.gds", png=ROOT / "doc/cell_array.png"):
    view = lay.LayoutView()
    view.load_layout(str(gds), str(PROPERTIES), True)
    view.max_hier()
    for node in view.each_layer():
        node.visible = node.source.split("@")[0] in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 900, 560)


if __name__ == "__main__":
    main(*sys.argv[1:])
