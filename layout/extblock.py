"""Adds the EXTBlock layer (111/0) over every rppd of a GDS that Magic wrote, in place.

Magic's GDS output leaves the layer out, and both the kit's DRC deck and Magic's own GDS reader
find an rppd only under it. Run with a Python that has KLayout's module.
"""

import sys

import klayout.db as db

GAT_POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)
ENCLOSURE_UM = 0.18             # Rppd.d
MERGE_UM = 0.155                # closes the gaps between neighbouring fingers, as Magic's own rule does


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES)))
    if marker.is_empty():
        return 0
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GAT_POLY)))
    bodies = (poly.interacting(marker) + marker).merged()
    grow = round(ENCLOSURE_UM / layout.dbu)
    close = round(MERGE_UM / layout.dbu)
    block = bodies.sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXT_BLOCK)).insert(block)
    layout.write(path)
    return marker.count()


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: extblock.py FILE.gds ...")
    for path in sys.argv[1:]:
        count = add_extblock(path)
        print(f"{path}: EXTBlock over {count} resistor bodies")


if __name__ == "__main__":
    main()
