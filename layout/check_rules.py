#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_rules.py    latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
"""Usage: check_rules.py LAYOUT.gds [...]

Measures two of the kit's rules on each layout's top cell, flattened, and
prints one line per rule and layout. Exit status 1 on any violation and 2
when a layout cannot be read or holds no device area.

LU.b: every part of an N+ area outside an NWell (Activ without pSD) lies
within 20 um of a substrate tie (Activ with pSD and a contact, outside an
NWell). The distance is taken to an octagon inscribed in the 20 um circle,
so the check is never more lenient than the rule.

Wide-metal spacing: the space beside a line wider than the width named
below, over a parallel run longer than the run named, must reach the space
named. A line is wide where a square of that width fits in it."""

import math
import sys

import klayout.db as db

DBU_UM = 1000

# layer, datatype
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_DISTANCE = 20.0

# rule, metal, wider than (um), run above (um), space (um)
SPACING = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
SPACING += [(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
SPACING += [(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.60) for n in range(2, 6)]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]


def units(value_um):
    return int(round(value_um * DBU_UM))


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_distance(layout, cell):
    """Places of N+ area farther than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    if activ.is_empty():
        raise ValueError("no Activ in the layout")
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    reach = units(TIE_DISTANCE * math.cos(math.pi / 8))
    far = nplus - ties.sized(reach, reach, 1)
    return [polygon.bbox() for polygon in far.each()]


def wide_spacing(layout, cell, metal, width, run, space):
    """Edge pairs closer than space between a line wider than width and any
    other line, over a run longer than run."""
    shapes = region(layout, cell, METALS[metal])
    half = units(width / 2) + 1
    wide = shapes.sized(-half, -half, 0).sized(half, half, 0) & shapes
    found = []
    for polygon in shapes.each():
        own = db.Region(polygon)
        wide_part = wide & own
        if wide_part.is_empty():
            continue
        others = shapes - own
        pairs = wide_part.separation_check(others, units(space), False, db.Region.Projection, None, units(run) + 1)
        found += [pair.bbox() for pair in pairs.each()]
    return found


def check(path):
    layout = db.Layout()
    layout.read(path)
    if abs(layout.dbu - 1 / DBU_UM) > 1e-9:
        raise ValueError(f"database unit {layout.dbu} um, not {1 / DBU_UM} um")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{len(tops)} top cells")
    cell = tops[0]
    results = [("LU.b", tie_distance(layout, cell))]
    for rule, metal, width, run, space in SPACING:
        results.append((rule, wide_spacing(layout, cell, metal, width, run, space)))
    return cell.name, results


def main(paths):
    if not paths:
        print(__doc__.splitlines()[0])
        return 2
    failed = False
    for path in paths:
        try:
            name, results = check(path)
        except (RuntimeError, ValueError) as error:
            print(f"{path}: cannot check: {error}")
            return 2
        for rule, places in results:
            status = "clean" if not places else f"{len(places)} violation{'s' if len(places) > 1 else ''}"
            where = ", ".join(f"({box.center().x / DBU_UM:.2f}, {box.center().y / DBU_UM:.2f})" for box in places[:3])
            print(f"{name} {rule}: {status}{' at ' + where if where else ''}")
            failed |= bool(places)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
