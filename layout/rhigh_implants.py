"""Add the nSD and EXTBlock that Magic leaves off rhigh resistors

The kit's DRC and LVS recognise rhigh by nSD (7/0) and EXTBlock (111/0) over
its pSD, so both are drawn there, as the kit's own rhigh PCell draws them.
"""

import sys

import klayout.db as db

PSD = (14, 0)
POLY_RES = (128, 0)
ADDED = [(7, 0), (111, 0)]


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # Gather the resistor bodies of every rhigh cell, flattened into the top cell
    bodies = db.Region()
    shapes = top.begin_shapes_rec(layout.layer(*POLY_RES))
    while not shapes.at_end():
        if shapes.cell().name.startswith("rhigh"):
            bodies.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()

    # Copy the pSD around those bodies, merged across neighbours, to the missing layers
    implant = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged().interacting(bodies)
    for layer in ADDED:
        top.shapes(layout.layer(*layer)).insert(implant)
    layout.write(path)
    print(f"rhigh_implants: {bodies.count()} rhigh bodies, {implant.count()} implant shapes added to {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rhigh_implants.py GDS")
    main(sys.argv[1])
