# Tests of the latch-up and wide-line spacing check

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)


def write(folder, name, boxes):
    """Write one top cell holding (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, left, bottom, right, upper in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, upper))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"drew {name}: " + ", ".join(f"{layer[0]}/{layer[1]} ({left:g}, {bottom:g}; {right:g}, {upper:g})"
                                       for layer, left, bottom, right, upper in boxes))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    counts = {}
    for name, check, count in re.findall(r"^(\S+) (\S+) violations = (\d+)$", result.stdout, re.M):
        counts[name, check] = int(count)
    return result.returncode, counts


def tie(left):
    """A contacted pSD tie 1 um wide with its left edge at left."""
    return [(ACTIV, left, 0, left + 1, 1), (PSD, left - 0.1, -0.1, left + 1.1, 1.1),
            (CONT, left + 0.42, 0.42, left + 0.58, 0.58)]


def n_plus(left, right):
    return [(ACTIV, left, 0, right, 1)]


def lines(layer, wide, narrow, gap, length, wide_first):
    """A wide and a narrow line side by side over a common length."""
    if wide_first:
        return [(layer, 0, 0, wide, length), (layer, wide + gap, 0, wide + gap + narrow, length)]
    return [(layer, 0, 0, narrow, length), (layer, narrow + gap, 0, narrow + gap + wide, length)]


# N+ whose far end is 19 or 21 um from a tie, the tie on either side
@pytest.mark.parametrize("reach, expected", [(19.0, 0), (21.0, 1)])
@pytest.mark.parametrize("tie_left", [True, False])
def test_tie_reach(tmp_path, reach, expected, tie_left):
    if tie_left:
        boxes = tie(-1) + n_plus(reach - 0.5, reach)
    else:
        boxes = tie(reach) + n_plus(-0.5, 0)
    code, counts = run(write(tmp_path, "reach", boxes))
    assert counts["reach", "LU.b"] == expected
    assert code == (1 if expected else 0)


# a long N+ strip that starts near the tie and ends too far away
def test_every_part_of_n_plus(tmp_path):
    code, counts = run(write(tmp_path, "strip", tie(-1) + n_plus(5, 30)))
    assert counts["strip", "LU.b"] == 1
    assert code == 1


# N+ in an NWell is a well tap, and a tie with no contact is no tie
def test_well_and_uncontacted_tie(tmp_path):
    well = write(tmp_path, "well", n_plus(40, 41) + [(NWELL, 39, -1, 42, 2)] + tie(-1))
    bare = write(tmp_path, "bare", n_plus(5, 6) + tie(-1)[:2])
    code, counts = run(well, bare)
    assert counts["well", "LU.b"] == 0
    assert counts["bare", "LU.b"] == 1
    assert code == 1


# gaps just under and just over each rule, the wide line on either side
SPACING_CASES = [
    ("metal1", METAL1, 0.5, 0.2, 0.22, 5.0),
    ("metal3", METAL3, 0.5, 0.2, 0.24, 5.0),
    ("metal2_wide", METAL2, 12.0, 0.2, 0.60, 12.0),
    ("topmetal2", TOPMETAL2, 6.0, 2.0, 5.0, 60.0),
]


@pytest.mark.parametrize("name, layer, wide, narrow, space, length", SPACING_CASES)
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("offset, expected", [(-0.01, 1), (0.01, 0)])
def test_wide_spacing(tmp_path, name, layer, wide, narrow, space, length, wide_first, offset, expected):
    path = write(tmp_path, name, lines(layer, wide, narrow, space + offset, length, wide_first))
    code, counts = run(path)
    assert counts[name, "wide_spacing"] == expected
    assert counts[name, "LU.b"] == 0
    assert code == (1 if expected else 0)


# lines exactly at the width limit, or a run of 1 um, are left to the plain spacing rule
@pytest.mark.parametrize("name, boxes", [
    ("not_wide", lines(METAL1, 0.3, 0.3, 0.19, 5.0, True)),
    ("not_wide_metal4", lines(METAL4, 0.39, 0.2, 0.22, 5.0, False)),
    ("short_run", lines(METAL1, 0.5, 0.2, 0.19, 1.0, True)),
])
def test_not_flagged(tmp_path, name, boxes):
    code, counts = run(write(tmp_path, name, boxes))
    assert counts[name, "wide_spacing"] == 0
    assert code == 0


# a narrow arm folded back beside its own wide line is a notch
@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_notch(tmp_path, gap, expected):
    boxes = [(METAL1, 0, 0, 2, 10), (METAL1, 2, 0, 2.2 + gap, 0.2), (METAL1, 2 + gap, 0, 2.2 + gap, 8)]
    code, counts = run(write(tmp_path, "notch", boxes))
    assert counts["notch", "wide_spacing"] == expected
    assert code == (1 if expected else 0)


# narrow arms joined to a wide line in an L and a T
def test_joined_arms(tmp_path):
    boxes = [(METAL1, 0, 0, 2, 10), (METAL1, 2, 0, 8, 0.2), (METAL1, 20, 0, 22, 10), (METAL1, 22, 5, 30, 5.2)]
    code, counts = run(write(tmp_path, "arms", boxes))
    assert counts["arms", "wide_spacing"] == 0
    assert code == 0


# a missing, empty or unreadable layout fails, also beside a clean one
def test_bad_inputs(tmp_path):
    clean = write(tmp_path, "clean", tie(0))
    empty = write(tmp_path, "empty", [])
    no_cell = tmp_path / "no_cell.gds"
    db.Layout().write(str(no_cell))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n" * 10)
    missing = tmp_path / "missing.gds"
    for path in [empty, no_cell, garbled, missing]:
        code, counts = run(clean, path)
        assert code == 2
        assert counts["clean", "LU.b"] == 0
        assert (path.stem, "LU.b") not in counts
