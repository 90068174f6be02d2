"""Add the layers that Magic leaves out for IHP: finish_gds.py IN.gds OUT.gds."""
import os
import sys

import klayout.db as db

PSD, POLYRES, EXTBLOCK = (14, 0), (128, 0), (111, 0)
EXTBLOCK_SPACE = 0.31


def finish(source, target):
    if not os.path.isfile(source) or os.path.getsize(source) == 0:
        sys.exit(f"finish_gds: no layout in {source}")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"finish_gds: {source} holds no cell")
    # EXTBlock over rppd: its pSD, merged across cells, gaps under EXTB.b closed
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if not bodies.is_empty():
        psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
        half = int(round(EXTBLOCK_SPACE / 2 / layout.dbu)) + 1
        cover = psd.interacting(bodies).sized(half).sized(-half)
        top.shapes(layout.layer(*EXTBLOCK)).insert(cover)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: finish_gds.py IN.gds OUT.gds")
    finish(sys.argv[1], sys.argv[2])
