"""Draw a GDS as a PNG, for the layout picture in the transconductor document."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour: wells and diffusion first, metals on top
LAYERS = [
    ("64/20", 0xd0d0d0),
    ("65/20", 0x2ca02c),
    ("65/44", 0x2ca02c),
    ("66/20", 0xd62728),
    ("66/13", 0x8c564b),
    ("67/20", 0x9467bd),
    ("68/20", 0x1f77b4),
    ("69/20", 0xff7f0e),
    ("70/20", 0x17becf),
    ("89/44", 0x7f7f7f),
    ("71/20", 0xbcbd22),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    for source, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
