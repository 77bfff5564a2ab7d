#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# extblock.py  Add the EXTBlock layer over poly resistors
#-------------------------------------------------------------------------------
import sys

import klayout.db as db

RPPD_MARKER = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # Magic writes rppd without EXTBlock, so the kit's LVS would see no resistor
    # and extraction would leave it open: cover each marker, grown by 0.18 um.
    marker = db.Region(top.begin_shapes_rec(layout.layer(*RPPD_MARKER)))
    grow = int(round(GROW_UM / layout.dbu))
    top.shapes(layout.layer(*EXTBLOCK)).insert(marker.sized(grow).merged())

    layout.write(target)
    print(f"extblock: {marker.count()} resistor markers covered in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC_GDS OUT_GDS")
    main(sys.argv[1], sys.argv[2])
