"""Draw a GDS as a small PNG with KLayout's Python module."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("64/20", "#d0d0ff", "nwell"),
    ("65/20", "#40c040", "diff"),
    ("65/44", "#80ff80", "tap"),
    ("66/20", "#ff4040", "poly"),
    ("67/20", "#a0a060", "li"),
    ("68/20", "#4080ff", "met1"),
    ("69/20", "#e060e0", "met2"),
    ("70/20", "#40e0e0", "met3"),
]


def render(gds, png, width, height, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for spec, colour, name in LAYERS:
        number, datatype = (int(part) for part in spec.split("/"))
        if layout.find_layer(number, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, nargs=2, default=(800, 900))
    parser.add_argument("--window", type=float, nargs=4, help="x0 y0 x1 y1 in um")
    parser.add_argument("--max-kb", type=int, default=200)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")
    render(args.gds, args.png, *args.size, window=args.window)
    kb = os.path.getsize(args.png) / 1024
    if kb > args.max_kb:
        sys.exit(f"{args.png} is {kb:.0f} kB, over {args.max_kb} kB")


if __name__ == "__main__":
    main()
