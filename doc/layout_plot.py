"""Draws a layout from its GDS (run with the kit's python, which has klayout)."""

import argparse

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--outline", action="store_true", help="no text and no fill patterns, for dense cell layouts")
parser.add_argument("--size", default="1400x900")
arguments = parser.parse_args()

view = lay.LayoutView()
view.load_layout(arguments.gds, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if arguments.outline:
    view.set_config("text-visible", "false")
    view.set_config("no-stipple", "true")
width, height = (int(value) for value in arguments.size.split("x"))
view.save_image(arguments.png, width, height)
