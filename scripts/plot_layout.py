"""Draw GDS cells side by side as a PNG, for the layout picture in the transconductor document."""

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
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--gap", type=float, default=20.0, help="space between cells (um)")
    args = parser.parse_args()

    # Each cell's tree is copied under one top, left to right
    picture = db.Layout()
    top = picture.create_cell("picture")
    x = 0
    for path in args.gds:
        if not os.path.isfile(path):
            sys.exit(f"no layout at {path}")
        source = db.Layout()
        source.read(path)
        picture.dbu = source.dbu
        cell = source.top_cell()
        copy = picture.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.bbox()
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Point(x - box.left, -box.bottom))))
        x += box.width() + round(args.gap / picture.dbu)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(picture, True)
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
