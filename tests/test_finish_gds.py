"""Resistor layers added to Magic's GDS"""
import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "finish_gds.py"
sys.path.insert(0, str(SCRIPT.parent))

from finish_gds import EXTBLOCK, GATPOLY, HEATRES, NSD, POLYRES, PSD, SALBLOCK  # noqa: E402

METAL1 = (8, 0)


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def resistor(cell, layout, x, salicide_block=True, implant=True, mark=None):
    """A 1 um x 1 um body at x with Magic's heads, as Magic writes rppd and rhigh."""
    cell.shapes(layout.layer(*POLYRES)).insert(box(x, 0, x + 1, 1))
    cell.shapes(layout.layer(*HEATRES)).insert(box(x, 0, x + 1, 1))
    cell.shapes(layout.layer(*GATPOLY)).insert(box(x, -0.43, x + 1, 0))
    cell.shapes(layout.layer(*GATPOLY)).insert(box(x, 1, x + 1, 1.43))
    if implant:
        cell.shapes(layout.layer(*PSD)).insert(box(x - 0.18, -0.61, x + 1.18, 1.61))
    if salicide_block:
        cell.shapes(layout.layer(*SALBLOCK)).insert(box(x - 0.2, 0, x + 1.2, 1))
    if mark:
        cell.shapes(layout.layer(*HEATRES)).insert(db.Text(mark, um(x + 0.5), um(0.5)))


def write(path, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    draw(cell, layout)
    layout.write(str(path))
    return path


def finish(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def layer_region(path, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_rppd_gets_extblock_around_its_poly(tmp_path):
    print("drawing one rppd with its heads, 1 um x 2.86 um of poly")
    source = write(tmp_path / "rppd.gds", lambda cell, layout: resistor(cell, layout, 0))
    result = finish(source, tmp_path / "out.gds")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    extblock = layer_region(tmp_path / "out.gds", EXTBLOCK)
    assert extblock.count() == 1
    assert extblock.bbox() == box(-0.18, -0.61, 1.18, 1.61)
    assert layer_region(tmp_path / "out.gds", NSD).is_empty()


@pytest.mark.parametrize("rhigh_x, rppd_x", [(0, 5), (5, 0)])
def test_only_the_marked_body_gets_nsd(tmp_path, rhigh_x, rppd_x):
    print(f"drawing an rhigh at x = {rhigh_x} um and an rppd at x = {rppd_x} um")

    def draw(cell, layout):
        resistor(cell, layout, rhigh_x, mark="rhigh")
        resistor(cell, layout, rppd_x)

    result = finish(write(tmp_path / "pair.gds", draw), tmp_path / "out.gds")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    nsd = layer_region(tmp_path / "out.gds", NSD)
    assert nsd.count() == 1
    assert nsd.bbox() == box(rhigh_x - 0.18, -0.61, rhigh_x + 1.18, 1.61)
    assert layer_region(tmp_path / "out.gds", EXTBLOCK).count() == 2


def test_close_bodies_share_one_extblock(tmp_path):
    print("drawing two rppd bodies 0.48 um apart, closer than twice the enclosure plus EXTB.b")

    def draw(cell, layout):
        resistor(cell, layout, 0)
        resistor(cell, layout, 1.48)

    result = finish(write(tmp_path / "close.gds", draw), tmp_path / "out.gds")
    assert result.returncode == 0, result.stderr
    extblock = layer_region(tmp_path / "out.gds", EXTBLOCK)
    assert extblock.count() == 1
    assert extblock.bbox() == box(-0.18, -0.61, 2.66, 1.61)


def test_block_without_resistor_is_copied_unchanged(tmp_path):
    print("drawing metal only, and an rsil that Magic already writes with EXTBlock")

    def draw(cell, layout):
        cell.shapes(layout.layer(*METAL1)).insert(box(0, 0, 2, 0.5))
        resistor(cell, layout, 4, salicide_block=False, implant=False)

    source = write(tmp_path / "plain.gds", draw)
    result = finish(source, tmp_path / "out.gds")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert filecmp.cmp(source, tmp_path / "out.gds", shallow=False)


def test_missing_input_fails(tmp_path):
    print("finishing a GDS that does not exist")
    result = finish(tmp_path / "absent.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no such GDS" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_garbled_input_fails(tmp_path):
    print("finishing a text file named .gds")
    source = tmp_path / "garbled.gds"
    source.write_text("not a stream file\n")
    result = finish(source, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_empty_layout_fails(tmp_path):
    print("finishing a GDS with no cell")
    source = tmp_path / "empty.gds"
    db.Layout().write(str(source))
    result = finish(source, tmp_path / "out.gds")
    assert result.returncode != 0
    assert "0 top cells" in result.stderr
