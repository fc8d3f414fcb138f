import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gds_case import ACTIV, EXTBLOCK, GATPOLY, METAL1, POLYRES, PSD, SALBLOCK, paint, write_layout

SCRIPT = Path(__file__).resolve().parents[2] / "layout" / "extblock.py"


def run_extblock(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True)


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# rppd as Magic writes it: PolyRes body, GatPoly heads, no EXTBlock
def draw_rppd(layout, top):
    unit = layout.create_cell("unit")
    paint(layout, unit, POLYRES, 0, 0, 2000, 2000)
    paint(layout, unit, GATPOLY, 0, 2000, 2000, 2430)
    paint(layout, unit, GATPOLY, 0, -430, 2000, 0)
    paint(layout, unit, PSD, -180, -610, 2180, 2610)
    paint(layout, unit, SALBLOCK, -200, 0, 2200, 2000)
    paint(layout, unit, METAL1, 20, 2100, 1980, 2260)
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(5000, 0)))


def draw_without_rppd(layout, top):
    paint(layout, top, ACTIV, 0, 0, 3000, 1000)
    paint(layout, top, GATPOLY, 1000, -200, 1130, 1200)
    paint(layout, top, PSD, -300, -300, 3300, 1300)
    paint(layout, top, METAL1, 0, 1500, 3000, 1660)


def test_rppd_body_gets_extblock(tmp_path):
    path = tmp_path / "rppd.gds"
    write_layout(path, draw_rppd)

    result = run_extblock(path)
    assert result.returncode == 0, result.stderr

    layout = db.Layout()
    layout.read(str(path))
    unit = layout.cell("unit")
    top = layout.cell("top")
    poly = (region(layout, unit, GATPOLY) + region(layout, unit, POLYRES)).merged()
    extblock = region(layout, unit, EXTBLOCK)
    assert not extblock.is_empty()
    assert (poly.sized(180) - extblock).is_empty()
    assert (extblock - poly.sized(180)).is_empty()
    assert region(layout, top, EXTBLOCK).merged().count() == 2


def test_rppd_file_is_left_alone_once_covered(tmp_path):
    path = tmp_path / "rppd.gds"
    write_layout(path, draw_rppd)
    assert run_extblock(path).returncode == 0
    first = path.read_bytes()

    result = run_extblock(path)
    assert result.returncode == 0, result.stderr
    assert path.read_bytes() == first


def test_cell_without_rppd_is_unchanged(tmp_path):
    path = tmp_path / "plain.gds"
    write_layout(path, draw_without_rppd)
    before = path.read_bytes()

    result = run_extblock(path)
    assert result.returncode == 0, result.stderr
    assert path.read_bytes() == before

    layout = db.Layout()
    layout.read(str(path))
    assert layout.find_layer(*EXTBLOCK) is None


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    result = run_extblock(path)
    assert result.returncode != 0
    assert str(path) in result.stderr


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "garbled.gds"
    if damage == "text":
        path.write_text("this is not a stream file\n")
    else:
        write_layout(path, draw_rppd)
        path.write_bytes(path.read_bytes()[:200])
    before = path.read_bytes()

    result = run_extblock(path)
    assert result.returncode != 0
    assert str(path) in result.stderr
    assert path.read_bytes() == before
