#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# picture.py  draws a PNG of the core layout from its GDS
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of a GDS with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()

    if not arguments.gds.exists():
        print(f"picture: no {arguments.gds}")
        return 1
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # hollow fills keep the routes readable and the file small
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current().dup()
        node.dither_pattern = 1
        view.set_layer_properties(iterator, node)
        iterator.next()

    view.save_image(str(arguments.png), WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
