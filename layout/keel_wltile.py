# ============================================================================
# keel_wltile.py   Four abutted columns on strapped local wordlines
# ============================================================================

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import keel_layout  # noqa: E402

LEGS = 4
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA2 = (69, 44)
STRAP_WIDTH = 0.34     # met3 enclosure of via2 is 0.065
VIA2_SIZE = 0.2


def strap_y(bitcell, row, leg):
    """Centre of the met3 track of one leg in one row; odd rows are mirrored."""
    h = bitcell.height
    if row % 2 == 0:
        return row * h + bitcell.straps[leg]
    return (row + 1) * h - bitcell.straps[leg]


def draw_tile(layout, column):
    """Columns 0 to 3 at the pitch, each on the met3 track of its own leg."""
    bitcell = column.bitcell
    tile = layout.create_cell("keel_wltile")
    canvas = keel_layout.Canvas(layout, tile)
    met3 = layout.layer(*MET3)
    label = layout.layer(*MET3_LABEL)
    via2 = layout.layer(*VIA2)
    for leg in range(LEGS):
        canvas.place(column.cell, leg * column.width, 0)

    # one met3 track a leg and row, with a via2 onto its own column's landing
    left = -bitcell.half
    right = (LEGS - 1) * column.width + bitcell.half
    d = keel_layout.dbu
    for row in range(keel_layout.ROWS):
        for leg in range(LEGS):
            y = strap_y(bitcell, row, leg)
            tile.shapes(met3).insert(db.Box(d(left), d(y - STRAP_WIDTH / 2), d(right), d(y + STRAP_WIDTH / 2)))
            tile.shapes(label).insert(db.Text(f"wl{row}_{leg}", db.Trans(d(left + 0.3), d(y))))
            x = leg * column.width
            tile.shapes(via2).insert(db.Box(d(x - VIA2_SIZE / 2), d(y - VIA2_SIZE / 2),
                                            d(x + VIA2_SIZE / 2), d(y + VIA2_SIZE / 2)))
    return tile


# ----------------------------------------------------------------------------
# Wordline connectivity
# ----------------------------------------------------------------------------
# Every met3 track must reach exactly one landing, in the column of its leg,
# and no wordline metal of that net may leave that column.

def check_straps(layout, tile, column):
    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(tile.name)
    copy.copy_tree(tile)
    flat.flatten(copy.cell_index(), -1, True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, copy, []))
    names = ("met1", "via", "met2", "via2", "met3")
    specs = (keel_layout.LAYERS["met1"], keel_layout.LAYERS["via"], keel_layout.LAYERS["met2"], VIA2, MET3)
    layers = [l2n.make_layer(flat.layer(*spec), name) for name, spec in zip(names, specs)]
    text = l2n.make_text_layer(flat.layer(*MET3_LABEL), "met3_label")
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[-1], text)
    l2n.extract_netlist()

    bitcell = column.bitcell
    inner = bitcell.half - keel_layout.MET1_SPACE
    circuit = l2n.netlist().circuit_by_name(tile.name)
    found = 0
    for net in circuit.each_net():
        name = net.name or ""
        if not name.startswith("wl"):
            continue
        if "," in name:
            raise SystemExit(f"keel_wltile: tracks {name} are shorted")
        row, leg = (int(part) for part in name[2:].split("_"))
        centre = leg * column.width
        landings = l2n.shapes_of_net(net, layers[2], True).merged()
        if landings.count() != 1:
            raise SystemExit(f"keel_wltile: {name} reaches {landings.count()} met2 landings")
        for layer, metal in ((layers[0], "met1"), (layers[2], "met2")):
            box = l2n.shapes_of_net(net, layer, True).bbox()
            if box.empty() or box.left * flat.dbu < centre - inner - 1e-6 or box.right * flat.dbu > centre + inner + 1e-6:
                raise SystemExit(f"keel_wltile: {name} {metal} is not inside column {leg}")
        y = strap_y(bitcell, row, leg)
        box = landings.bbox()
        if not box.bottom * flat.dbu < y < box.top * flat.dbu:
            raise SystemExit(f"keel_wltile: {name} lands outside row {row}")
        found += 1
    if found != keel_layout.ROWS * LEGS:
        raise SystemExit(f"keel_wltile: {found} wordline tracks found, {keel_layout.ROWS * LEGS} drawn")
    return found


def main():
    parser = argparse.ArgumentParser(description="Draw four columns on strapped local wordlines")
    parser.add_argument("--out", default=os.path.join(keel_layout.ROOT, "build", "wltile"))
    args = parser.parse_args()

    layout = keel_layout.new_layout()
    bitcell = keel_layout.Bitcell(layout)
    column = keel_layout.Column(layout, bitcell)
    tile = draw_tile(layout, column)
    count = check_straps(layout, tile, column)
    path = os.path.join(args.out, "keel_wltile.gds")
    keel_layout.write(layout, tile, path)
    print(f"keel_wltile  {LEGS * column.width:.3f} x {column.height:.3f} um, "
          f"{count} wordline tracks each on one landing of its own leg")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
