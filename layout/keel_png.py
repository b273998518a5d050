# ============================================================================
# keel_png.py   Picture of the drawn column for the documents
# ============================================================================

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a drawn cell to PNG, turned to lie flat")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=2400)
    args = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("keel_png: PDK_ROOT is not set")
    layer_file = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"keel_png: missing {layer_file}")

    # turned copy, so that the tall column fills a wide picture
    source = db.Layout()
    source.read(args.gds)
    top = source.top_cell()
    source.flatten(top.cell_index(), -1, True)
    turned = db.Layout()
    turned.dbu = source.dbu
    cell = turned.create_cell(top.name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        target = turned.layer(info)
        for shape in top.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                cell.shapes(target).insert(shape.polygon.transformed(db.Trans(db.Trans.R270, 0, 0)))
    staging = args.png + ".gds"
    turned.write(staging)

    view = lay.LayoutView()
    view.load_layout(staging, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    os.remove(staging)
    print(f"wrote {args.png} ({args.width} x {height})")


if __name__ == "__main__":
    main()
