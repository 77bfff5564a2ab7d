#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# extblock.py  Resistor layers that Magic leaves out of its GDS
#-------------------------------------------------------------------------------
import sys

import klayout.db as db

RPPD_MARKER = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
PSD = (14, 0)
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

    # Magic writes rhigh without nSD, so the kit's LVS reads it as rppd; the
    # cells carry the same layers, and only their names tell them apart.
    nsd, psd = layout.layer(*NSD), layout.layer(*PSD)
    rhigh = [cell for cell in layout.each_cell() if cell.name.startswith("rhigh")]
    for cell in rhigh:
        cell.shapes(nsd).insert(cell.shapes(psd))

    layout.write(target)
    print(f"extblock: {marker.count()} resistor markers covered, {len(rhigh)} rhigh cells given nSD, in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC_GDS OUT_GDS")
    main(sys.argv[1], sys.argv[2])
