"""Adds to Magic's GDS the layers the kit's rules expect: python finish_gds.py IN.gds OUT.gds"""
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


def local(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def finish(src, dst):
    if not os.path.isfile(src) or os.path.getsize(src) == 0:
        sys.exit(f"finish_gds: no layout in {src}")
    layout = db.Layout()
    layout.read(src)
    if len(layout.top_cells()) != 1:
        sys.exit(f"finish_gds: {src} has {len(layout.top_cells())} top cells")
    dbu = layout.dbu
    close = round(CLOSING / dbu)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    # in each resistor's own cell, where the kit's LVS and the project's LVS look for it
    for cell in layout.each_cell():
        # Magic writes a resistor's body on PolyRes and its heads on GatPoly
        poly = (local(layout, cell, GATPOLY) + local(layout, cell, POLYRES)).merged()
        resistors = poly.interacting(local(layout, cell, SALBLOCK))
        if resistors.is_empty():
            continue
        block = resistors.sized(round(ENCLOSURE / dbu)).merged()
        block = block.sized(close).sized(-close).merged()
        cell.shapes(extblock).insert(block)
        count += resistors.count()
    layout.write(dst)
    print(f"finish_gds: {dst}: EXTBlock over {count} resistor poly shapes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py IN.gds OUT.gds")
    finish(sys.argv[1], sys.argv[2])
