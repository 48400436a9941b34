#!/usr/bin/env python3
"""Draws a GDS as a small PNG for the datasheet, every layer in KLayout's default colours."""
import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 900, 360)
    print(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: layout.py GDS PNG")
    main(*sys.argv[1:])
