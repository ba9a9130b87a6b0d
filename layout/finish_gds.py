#!/usr/bin/env python3
"""Resistor layers for Magic's GDS"""
import shutil
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# same sizes as Magic's own output rules for rsil
ENCLOSURE_UM = 0.18
MERGE_UM = 0.155

# Magic writes rhigh exactly as it writes rppd, so the layout script must label every rhigh
# body 'rhigh' (label rhigh c xpolyres), which Magic writes as text on HEATRES.
RHIGH_MARK = "rhigh"


def fail(message):
    print(f"finish_gds: {message}", file=sys.stderr)
    sys.exit(1)


def read_layout(path):
    if not path.is_file():
        fail(f"no such GDS: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def marks(layout, top):
    """Text boxes of every 'rhigh' label on HEATRES or PolyRes."""
    boxes = db.Region()
    for layer in (HEATRES, POLYRES):
        index = layout.find_layer(*layer)
        if index is None:
            continue
        texts = db.Texts(top.begin_shapes_rec(index))
        for text in texts.each():
            if text.string.strip().lower() == RHIGH_MARK:
                boxes.insert(text.bbox().enlarged(1, 1))
    return boxes


def resistor_layers(layout, top):
    """EXTBlock over every rppd and rhigh, nSD over every rhigh."""
    bodies = region(layout, top, POLYRES) & region(layout, top, PSD) & region(layout, top, SALBLOCK)
    if bodies.is_empty():
        return None, None, 0, 0

    # the whole poly of each resistor, heads included
    poly = (region(layout, top, GATPOLY) + region(layout, top, POLYRES)).merged()
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    merge = int(round(MERGE_UM / layout.dbu))

    # rhigh is told apart by its label, or by nSD from a kit PCell
    high = bodies.interacting(marks(layout, top)) + bodies.interacting(region(layout, top, NSD))
    high = high.merged()

    extblock = poly.interacting(bodies).sized(grow).sized(merge).sized(-merge)
    nsd = poly.interacting(high).sized(grow)
    return extblock, nsd, bodies.count(), high.count()


def finish(source, target):
    layout, top = read_layout(source)
    extblock, nsd, count, high_count = resistor_layers(layout, top)
    target.parent.mkdir(parents=True, exist_ok=True)
    if extblock is None:
        shutil.copyfile(source, target)
        print(f"finish_gds: {top.name} has no rppd or rhigh, copied unchanged")
        return

    top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
    if not nsd.is_empty():
        top.shapes(layout.layer(*NSD)).insert(nsd)
    layout.write(str(target))
    print(f"finish_gds: {top.name} has {count} resistor bodies, {high_count} of them rhigh;"
          f" EXTBlock added{', nSD over rhigh' if high_count else ''}")


def main(argv):
    if len(argv) != 3:
        fail("usage: finish_gds.py IN.gds OUT.gds")
    finish(Path(argv[1]), Path(argv[2]))


if __name__ == "__main__":
    main(sys.argv)
