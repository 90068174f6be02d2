"""Adds to Magic's GDS the layers the kit's rules expect: finish_gds.py IN.gds OUT.gds"""
import os
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# EXTBlock encloses a poly resistor by 0.18 um (Rppd.d) and keeps 0.31 um spacing (EXTB.b)
ENCLOSURE = 0.18
CLOSING = 0.16


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def finish(source, target):
    if not os.path.isfile(source) or os.path.getsize(source) == 0:
        sys.exit(f"finish_gds: no layout in {source}")
    layout = db.Layout()
    layout.read(source)
    if len(layout.top_cells()) != 1:
        sys.exit(f"finish_gds: {source} has {len(layout.top_cells())} top cells")
    top = layout.top_cell()
    dbu = layout.dbu

    # Magic writes a resistor's body on PolyRes and its heads on GatPoly; EXTBlock goes over both,
    # once in the top cell, with the gaps between neighbouring resistors closed
    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    resistors = poly.interacting(region(layout, top, SALBLOCK))
    close = round(CLOSING / dbu)
    block = resistors.sized(round(ENCLOSURE / dbu)).merged().sized(close).sized(-close).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"finish_gds: {target}: EXTBlock over {resistors.count()} resistor poly shapes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py IN.gds OUT.gds")
    finish(sys.argv[1], sys.argv[2])
