#!/usr/bin/env python3
"""Render the drawn detector pair to a PNG with the kit's layer colours (KLayout's Python module)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/tda_pair.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/tda_layout.png")
    parser.add_argument("--cell", default="tda_pair")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"{gds} is missing: run make layout")
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not layers.is_file():
        sys.exit(f"{layers} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(args.cell)
    if top is None:
        sys.exit(f"{gds} has no cell {args.cell}")
    view.cellview(index).cell = top
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(1.0, 1.0))

    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.cell}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
