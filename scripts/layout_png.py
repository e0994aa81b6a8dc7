#!/usr/bin/env python3
# Layout picture

import argparse
import sys

import klayout.db
import klayout.lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's layer properties (.lyp)")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args()

    # size the picture to the cell's own aspect
    layout = klayout.db.Layout()
    layout.read(arguments.gds)
    box = layout.top_cell().dbbox()
    height = max(1, round(arguments.width * box.height() / box.width()))

    view = klayout.lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(arguments.layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, height)
    print(f"layout: {arguments.png} is {arguments.width} by {height} pixels", flush=True)


if __name__ == "__main__":
    sys.exit(main())
