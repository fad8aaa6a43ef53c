"""Add the layers that Magic leaves out of an IHP SG13G2 GDS, then draw a PNG of the block."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

POLYRES = (128, 0)
EXTBLOCK = (111, 0)

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {
    "Activ", "GatPoly", "PolyRes", "NWell", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
    "MIM", "Vmim", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2",
}


def add_extblock(layout):
    """Cover every rppd body marker with EXTBlock, which the kit's extraction needs."""
    top = layout.top_cell()
    marker = layout.find_layer(*POLYRES)
    if marker is None:
        return 0
    block = layout.layer(*EXTBLOCK)
    bodies = db.Region(top.begin_shapes_rec(marker)).merged()
    top.shapes(block).insert(bodies)
    return bodies.count()


def draw_png(path_gds, path_png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(path_gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # Implants, markers, pins and fill make a dense plot large and hard to read
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.name.split(".")[0] in SHOWN and node.name.endswith(".drawing")
        layers.next()

    extent = view.cellview(0).cell.dbbox()
    extent = extent.enlarged(0.02 * max(extent.width(), extent.height()))
    if extent.height() > extent.width():
        width = max(1, round(width * extent.width() / extent.height()))
    height = max(1, round(width * extent.height() / extent.width()))
    view.save_image_with_options(path_png, width, height, 0, 1, 0, extent, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("raw", help="GDS written by Magic")
    parser.add_argument("out", help="finished GDS")
    parser.add_argument("--png", help="PNG of the finished block")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.raw)
    if len(layout.top_cells()) != 1:
        sys.exit(f"error: {args.raw} must hold exactly one top cell")
    count = add_extblock(layout)
    layout.write(args.out)
    print(f"{args.out}: EXTBlock over {count} resistor bodies")
    if args.png:
        draw_png(args.out, args.png, args.width)
        print(f"{args.png}: drawn")


if __name__ == "__main__":
    main()
