#!/usr/bin/env python3
"""Small PNG of a layout, read from its GDS with the kit's layer colours.

usage: plot_layout.py LAYOUT.gds OUTPUT.png [--width 900]   (run with $PYTHON_EXE)
"""

import argparse
import os
import pathlib
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.exists():
        sys.exit(f"plot_layout: no layout {gds} (make layout, or make flow)")
    colours = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not colours.exists():
        sys.exit(f"plot_layout: no layer properties {colours}")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(colours))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
