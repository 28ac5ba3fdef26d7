#!/usr/bin/env python3
"""Render a GDS top cell to a small PNG with the kit's layer colours (generator of doc/layout_*.png)."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 640, 480


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"layout_png: {gds} is missing", file=sys.stderr)
        return 1
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
