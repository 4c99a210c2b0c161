#!/usr/bin/env python3
# ============================================================================
# rules.py : latch-up tie reach and wide-metal spacing on a GDS
# ============================================================================
import math
import sys
from pathlib import Path

import klayout.db as db

# ============================================================================
# Kit layers and rule values
# ============================================================================
# Layer numbers follow the kit's KLayout layer definitions. Values are from the
# SG13G2 Layout Rules, sections 7.2 (LU.b), 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f)
# and 5.25 (TM2.bR).
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}
METAL_N = ["Metal2", "Metal3", "Metal4", "Metal5"]

TIE_REACH     = 20.0     # um, LU.b
CIRCLE_POINTS = 180

# A line wider than width, over a parallel run longer than run, needs space.
#   name      rule       layers        space   width   run (um)
WIDE_RULES = [
    ("m1_e",   "M1.e",   ["Metal1"],    0.22,   0.30,   1.0),
    ("m1_f",   "M1.f",   ["Metal1"],    0.60,  10.0,   10.0),
    ("mn_e",   "Mn.e",   METAL_N,       0.24,   0.39,   1.0),
    ("mn_f",   "Mn.f",   METAL_N,       0.60,  10.0,   10.0),
    ("tm2_br", "TM2.bR", ["TopMetal2"], 5.00,   5.0,   50.0),
]


class RuleError(Exception):
    pass


# ============================================================================
# Input
# ============================================================================
def read_top(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"{path}: not a readable layout ({error})")
    if layout.dbu > 0.001 + 1e-12:
        raise RuleError(f"{path}: database unit {layout.dbu} um is coarser than 1 nm")
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise RuleError(f"{path}: no cell {top_name} (top cells: {names})")
    top.flatten(True)
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


# ============================================================================
# LU.b tie reach
# ============================================================================
def tie_circle(radius):
    # The points lie on the circle, so between them the reach falls up to 3 nm
    # short of 20 um and errs toward a flag. Run time grows as the square of
    # the point count.
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    no_substrate = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)

    nplus = activ - psd - region(layout, top, NSD_BLOCK) - no_substrate
    ptap = (activ & psd) - no_substrate

    reach = ptap.minkowski_sum(tie_circle(TIE_REACH / dbu)).merged()
    far = (nplus - reach).merged()
    return [("LU.b", "Activ", polygon.bbox().to_dtype(dbu)) for polygon in far.each()]


# ============================================================================
# Wide-metal spacing
# ============================================================================
def wide_spacing(layout, top, rule, layers, space, width, run):
    dbu = layout.dbu
    half = round(width / dbu / 2)
    places = []
    for name in layers:
        metal = region(layout, top, METALS[name])

        # Opening by half the width keeps only the parts wider than width.
        wide = metal.sized(-half).sized(half)

        # Shielding is off because the wide copy's edges lie on the metal's own
        # edges and hide a wide line from a wide neighbour.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                       None, round(run / dbu) + 1, None, False)
        for polygon in pairs.polygons().merged().each():
            places.append((rule, name, polygon.bbox().to_dtype(dbu)))
    return places


# ============================================================================
# Report
# ============================================================================
def measure(path, top_name):
    layout, top = read_top(path, top_name)
    drawn = [ACTIV] + list(METALS.values())
    if all(region(layout, top, layer).is_empty() for layer in drawn):
        raise RuleError(f"{path}: cell {top_name} holds no Activ and no metal")

    counts = {}
    places = latchup(layout, top)
    counts["lu_b_violations"] = len(places)
    wide_total = 0
    for key, rule, layers, space, width, run in WIDE_RULES:
        found = wide_spacing(layout, top, rule, layers, space, width, run)
        counts[f"{key}_violations"] = len(found)
        wide_total += len(found)
        places += found
    counts["metal_wide_space_violations"] = wide_total
    return counts, places


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        counts, places = measure(*argv)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for rule, layer, box in places:
        print(f"rules: {rule} {layer} ({box.left:.3f}, {box.bottom:.3f}; "
              f"{box.right:.3f}, {box.top:.3f}) um", file=sys.stderr)
    for key, count in counts.items():
        print(f"rules.{key} = {count}")
    return 1 if places else 0


if __name__ == "__main__":
    sys.exit(main())
