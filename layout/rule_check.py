#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# rule_check.py  Wide-line spacing and latch-up tie rules
#-------------------------------------------------------------------------------
# The kit's KLayout deck runs these rules, but its separation check shields a
# wide line with its own metal, and its LU.b passes an active that touches the
# tie's reach anywhere. Here shielding is off, and every part of an active is
# measured.
import json
import math
import os
import sys

import klayout.db as db

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

ACTIV    = (1, 0)
NSD_BLK  = (7, 21)
PSD      = (14, 0)
IND      = (27, 0)
NWELL    = (31, 0)
METALS   = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
TOPMETAL = (134, 0)

CIRCLE_POINTS = 64


def kit_rules():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    with open(os.path.join(root, RULES)) as f:
        return json.load(f)["drc_rules"]


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def spots(layout, shapes):
    """Centres of the shapes' boxes, in um, once each, left to right."""
    centres = [shape.bbox().center().to_dtype(layout.dbu) for shape in shapes.each()]
    return sorted({(round(c.x, 3), round(c.y, 3)) for c in centres})


# --- Wide-line spacing -----------------------------------------------------------
def wide_space(layout, metal, rules, key):
    """The rule's text and its breaks, for the kit's rule KEY (M1_e, Mn_f, TM2_bR)."""
    space, width, run = (rules[key + tail] for tail in ("", "_w", "_cr"))
    what = f"Min. space beside a line wider than {width} um, over a run of more than {run} um, is {space} um"
    um = lambda v: int(round(v / layout.dbu))
    half = um(width / 2)
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, um(space), False, db.Metrics.Euclidian, None,
                                   um(run) + 1, None, False)
    return what, spots(layout, pairs)


# --- Latch-up ------------------------------------------------------------------
def tie_reach(layout, reach):
    """A polygon inscribed in a circle of the reach, so the reach is never overstated."""
    r = reach / layout.dbu
    points = [db.Point(int(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       int(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def latchup(layout, top, reach):
    activ, psd = region(layout, top, ACTIV), region(layout, top, PSD)
    nwell, blocked = region(layout, top, NWELL), region(layout, top, NSD_BLK)
    ptap = (activ & psd) - nwell
    nact = activ - psd - blocked - nwell
    covered = ptap.minkowski_sum(tie_reach(layout, reach))
    return spots(layout, (nact - covered).merged())


# --- Block ---------------------------------------------------------------------
def check(gds, block):
    rules = kit_rules()
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    found = []
    for name, layer in METALS.items():
        metal = region(layout, top, layer)
        for suffix in ("e", "f"):
            key = f"{'M1' if name == 'M1' else 'Mn'}_{suffix}"
            found.append((f"{name}.{suffix}", *wide_space(layout, metal, rules, key)))

    top_metal = region(layout, top, TOPMETAL) - region(layout, top, IND)
    found.append(("TM2.bR", *wide_space(layout, top_metal, rules, "TM2_bR")))

    reach = rules["LU_b"]
    what = f"Max. space from each part of N+Activ outside NWell to a substrate tie is {reach} um"
    found.append(("LU.b", what, latchup(layout, top, reach)))

    misses = 0
    for rule, what, at in found:
        if not at:
            continue
        misses += 1
        where = ", ".join(f"({x:g}, {y:g})" for x, y in at)
        print(f"{block}:drc:{block}/{rule}: {len(at)} of '{what}' at {where}")
    print(f"rule_check {block}: {len(found)} rules, {misses} missed")
    return misses


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: rule_check.py GDS BLOCK")
    sys.exit(1 if check(sys.argv[1], sys.argv[2]) else 0)
