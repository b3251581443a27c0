# -----------------------------------------------------------------------------
# plot_layout.py  PNG picture of a GDS layout, KLayout headless
# -----------------------------------------------------------------------------

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Draw a GDS layout to a PNG file")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp)")
    parser.add_argument("--height", type=int, default=2400, help="picture height in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="part to draw, in um (default: the whole top cell)")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_arguments(argv)
    for path in (args.gds, args.layers):
        if not os.path.isfile(path):
            sys.exit(f"plot_layout: {path} not found")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()

    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        sys.exit(f"plot_layout: {args.gds} has no top cell")
    if args.window:
        box = db.DBox(*args.window)
    else:
        box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    if box.empty() or box.height() <= 0:
        sys.exit(f"plot_layout: {args.gds} is empty")

    # width from the aspect of the drawn area
    width = max(64, round(args.height * box.width() / box.height()))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box)
    view.save_image(args.png, width, args.height)


if __name__ == "__main__":
    main()
