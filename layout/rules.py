#!/usr/bin/env python3
# Latch-up and wide-line spacing check

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH_UM = 20.0

# rule, layer, space, line wider than, parallel run longer than (um)
SPACING_RULES = [
    ("M1.e", (8, 0), 0.22, 0.30, 1.0),
    ("M1.f", (8, 0), 0.60, 10.0, 10.0),
]
for number, layer in [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]:
    SPACING_RULES += [
        (f"M{number}.e", layer, 0.24, 0.39, 1.0),
        (f"M{number}.f", layer, 0.60, 10.0, 10.0),
    ]
SPACING_RULES.append(("TM2.bR", (134, 0), 5.0, 5.0, 50.0))


class LayoutError(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise LayoutError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is not readable: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"{path} has no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def um(layout, value):
    return round(value / layout.dbu)


def place(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def latchup(layout, top):
    """N+ area in the substrate farther than TIE_REACH_UM from every contacted pSD tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - outside
    ties = ((activ & psd) - outside).interacting(region(layout, top, CONT))

    # Grow the ties by a 128-gon inscribed in the reach circle, so the check errs by under 10 nm on the strict side.
    reach = um(layout, TIE_REACH_UM)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 128)
    covered = db.Region()
    for polygon in ties.each():
        covered.insert(polygon.minkowski_sum(circle, False))

    return [f"LU.b N+ beyond {TIE_REACH_UM:g} um of a tie at {place(layout, polygon.bbox())}"
            for polygon in (n_plus - covered).each()]


def wide_spacing(layout, top):
    """Gaps beside wide lines, the wide part found by opening the metal by half the width."""
    found = []
    for rule, layer, space, width, run in SPACING_RULES:
        metal = region(layout, top, layer)
        half = um(layout, width) // 2
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # Measure unshielded, because the metal's own edge on a wide part would otherwise hide a notch.
        pairs = metal.separation_check(wide, um(layout, space), False, db.Metrics.Projection,
                                       None, um(layout, run) + 1, None, False)
        for pair in pairs.each():
            found.append(f"{rule} gap {pair.distance() * layout.dbu:.3f} um under {space:g} um "
                         f"at {place(layout, pair.bbox())}")
    return found


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds [...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        name = Path(path).stem
        try:
            layout, top = load(path)
        except LayoutError as error:
            print(f"{name} error: {error}")
            status = 2
            continue
        for check, function in [("LU.b", latchup), ("wide_spacing", wide_spacing)]:
            violations = function(layout, top)
            print(f"{name} {check} violations = {len(violations)}")
            for violation in violations:
                print(f"  {violation}")
            if violations and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
