#!/usr/bin/env python3
"""Render a GDS file to a small PNG with KLayout's Python module."""
import argparse
import pathlib
import sys

try:
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: this needs the klayout module (run it with $PYTHON_EXE)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=600)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png: no GDS file at {args.gds}")
    if args.png.suffix != ".png":
        sys.exit(f"layout_png: {args.png} is not a .png path")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), 0)
    view.max_hier()
    view.add_missing_layers()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(args.png), args.width, args.height)


if __name__ == "__main__":
    main()
