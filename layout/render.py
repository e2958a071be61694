import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def render(gds, png, cell=None, width=1200, height=None, properties=None):
    layout = db.Layout()
    layout.read(gds)
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{gds} has {len(tops)} top cells, name one with --cell")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{gds} has no cell {cell}")
    if top.bbox().empty():
        raise ValueError(f"cell {top.name} in {gds} is empty")
    if height is None:
        box = top.bbox()
        height = max(200, min(2 * width, round(width * box.height() / box.width()) + 40))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.cellview(index).cell = view.cellview(index).layout().cell(top.name)
    properties = properties or layer_properties()
    if not os.path.isfile(properties):
        raise FileNotFoundError(f"layer properties {properties} not found")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        raise RuntimeError(f"KLayout wrote no image to {png}")
    return top.name


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render a GDS cell to a PNG with the PDK's layer colours.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, help="pixels, by default from the cell's aspect")
    args = parser.parse_args(argv)
    name = render(args.gds, args.png, args.cell, args.width, args.height)
    print(f"rendered {name} to {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
