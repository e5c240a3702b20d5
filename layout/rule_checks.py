#!/usr/bin/env python3
"""Our own measure of two SG13G2 rules on drawn GDS: LU.b and the space beside a wide line."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

# GDS layers, from the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0
# the kit grows the ties in 0.5 um octagon steps, which keeps the reach close to a circle
TIE_STEP_UM = 0.5

# (layer, rule, width above, run above, least space), in um
WIDE_RULES = [("Metal1", "M1.e", 0.3, 1.0, 0.22), ("Metal1", "M1.f", 10.0, 10.0, 0.6)]
for _number, _name in enumerate(("Metal2", "Metal3", "Metal4", "Metal5"), start=2):
    WIDE_RULES += [(_name, f"M{_number}.e", 0.39, 1.0, 0.24), (_name, f"M{_number}.f", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))


class CheckError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def latchup_violations(layout, cell):
    """Parts of N+ active in the substrate farther than 20 um from a substrate tie (the kit's LU.b).

    Derived as the kit's deck does: the substrate is the cell's extent less NWell and the
    PWell block; N+ active is Activ outside pSD and the nSD block; a substrate tie is Activ under
    pSD in the substrate. The deck flags a whole N+ shape that no grown tie touches, while we flag
    every part of one that lies beyond the reach, which is the stricter reading."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    substrate = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_active = (activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK)) & substrate
    ties = activ & region(layout, cell, PSD) & substrate
    reach = ties.dup()
    grown = 0.0
    while grown < TIE_REACH_UM - 1e-9:
        step = min(TIE_STEP_UM, TIE_REACH_UM - grown)
        reach = reach.sized(round(step / dbu), round(step / dbu), 2)
        grown += step
    far = n_active - reach
    return [("LU.b", box.to_dtype(dbu)) for box in (polygon.bbox() for polygon in far.each())], n_active.is_empty()


def wide_space_violations(layout, cell):
    """Space beside wide lines: each rule's wide parts are what survives shrinking by half the
    width and growing back, and the space is checked to every shape on the layer where the two
    run side by side for more than the rule's run, as in the kit's deck."""
    dbu = layout.dbu
    found = []
    for name, rule, width, run, space in WIDE_RULES:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = metal.separation_check(
            wide, round(space / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None
        )
        for pair in pairs.each():
            found.append((rule, pair.bbox().to_dtype(dbu)))
    return found


def check_file(path):
    """(violations, notes) of one GDS, flattened from its top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, one expected")
    cell = tops[0]
    if not any(layout.find_layer(*layer) is not None for layer in METALS.values()):
        raise CheckError(f"{path}: no metal at all, which no drawn block can be")
    latchup, no_n_active = latchup_violations(layout, cell)
    notes = [f"{path.name}: no N+ active in the substrate, so LU.b has nothing to check"] if no_n_active else []
    return [(path.name, cell.name, rule, box) for rule, box in latchup + wide_space_violations(layout, cell)], notes


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    violations = []
    for path in args.gds:
        try:
            found, notes = check_file(path)
        except CheckError as error:
            print(f"error: {error}")
            return 2
        for note in notes:
            print(f"note: {note}")
        violations += found
    for name, cell, rule, box in violations:
        print(f"{rule}: {name} {cell} at ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um")
    print(f"own rule checks: {len(violations)} violations in {len(args.gds)} files")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
