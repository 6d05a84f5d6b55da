"""Add EXTBlock over each rppd of a GDS that Magic wrote, which leaves it out."""

import sys

import klayout.db as db

POLY, POLY_RES, EXT_BLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d


def add_ext_block(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES)))
    if bodies.is_empty():
        sys.exit(f"{source}: no resistor body (128/0) found")
    # The deck takes a resistor as GatPoly and PolyRes together. A snake's
    # block is its whole box, since one that follows the fingers has notches.
    resistors = (poly + bodies).merged().interacting(bodies)
    boxes = db.Region([resistor.bbox() for resistor in resistors.each()])
    top.shapes(layout.layer(*EXT_BLOCK)).insert(boxes.sized(round(ENCLOSURE_UM / layout.dbu)).merged())
    layout.write(target)
    return resistors.count()


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC_GDS OUTPUT_GDS")
    print(f"EXTBlock over {add_ext_block(sys.argv[1], sys.argv[2])} resistors")
