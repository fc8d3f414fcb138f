import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gds_case import METAL1, paint, write_layout

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "fill_keepout.py"
DRAW = ROOT / "layout" / "keepout.py"

# the kit's nofill datatype of each fillable layer, written out here
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
TOPMETAL2 = (134, 0)


def run(script, *arguments):
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True, text=True)


# a block of 40 by 20 um from a subcell's Metal1 and its own TopMetal2
def draw_block(layout, top):
    leaf = layout.create_cell("leaf")
    paint(layout, leaf, METAL1, 0, 0, 10000, 5000)
    top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(0, 0)))
    paint(layout, top, TOPMETAL2, 30000, 15000, 40000, 20000)


def keepout(markers):
    def draw(layout, top):
        draw_block(layout, top)
        for spec, box in markers.items():
            paint(layout, top, spec, *box)
    return draw


WHOLE = (0, 0, 40000, 20000)


def test_whole_keepout_passes(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, keepout({spec: WHOLE for spec in NOFILL}))
    result = run(CHECK, path, "top")
    assert result.returncode == 0, result.stderr
    assert "800 um2" in result.stdout


def test_drawn_keepout_passes(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, draw_block)
    assert run(CHECK, path, "top").returncode == 1
    drawn = run(DRAW, path, "top")
    assert drawn.returncode == 0, drawn.stderr
    assert "40.000 by 20.000 um, 800 um2" in drawn.stdout
    assert run(CHECK, path, "top").returncode == 0


def test_drawn_twice_adds_nothing(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, draw_block)
    run(DRAW, path, "top")
    run(DRAW, path, "top")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("top")
    assert [top.shapes(layout.find_layer(*spec)).size() for spec in NOFILL] == [1] * len(NOFILL)


@pytest.mark.parametrize("left_out", [(8, 23), (134, 23)])
def test_one_layer_lacking_fails(tmp_path, left_out):
    path = tmp_path / "block.gds"
    write_layout(path, keepout({spec: WHOLE for spec in NOFILL if spec != left_out}))
    result = run(CHECK, path, "top")
    assert result.returncode == 1
    assert f"({left_out[0]}/23) leaves 800.0000 um2" in result.stderr
    assert result.stderr.count("leaves") == 1


# one grid step (1 nm) short of each edge in turn
@pytest.mark.parametrize("box", [(1, 0, 40000, 20000), (0, 1, 40000, 20000),
                                 (0, 0, 39999, 20000), (0, 0, 40000, 19999)])
def test_one_grid_step_short_fails(tmp_path, box):
    path = tmp_path / "block.gds"
    markers = {spec: WHOLE for spec in NOFILL}
    markers[(30, 23)] = box
    write_layout(path, keepout(markers))
    result = run(CHECK, path, "top")
    assert result.returncode == 1
    assert "Metal3.nofill (30/23) leaves" in result.stderr


def test_pieces_that_cover_pass(tmp_path):
    path = tmp_path / "block.gds"
    markers = {spec: WHOLE for spec in NOFILL}
    write_layout(path, keepout(markers))
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("top")
    metal1 = top.shapes(layout.find_layer(8, 23))
    metal1.clear()
    metal1.insert(db.Box(0, 0, 20000, 20000))
    metal1.insert(db.Box(20000, 0, 40000, 20000))
    layout.write(str(path))
    assert run(CHECK, path, "top").returncode == 0


def test_missing_gds_fails(tmp_path):
    result = run(CHECK, tmp_path / "none.gds", "top")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03garbled")
    result = run(CHECK, path, "top")
    assert result.returncode == 1
    assert "garbled.gds" in result.stderr


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, keepout({spec: WHOLE for spec in NOFILL}))
    result = run(CHECK, path, "absent_block")
    assert result.returncode == 1
    assert "no cell absent_block" in result.stderr


def test_drawing_missing_gds_fails(tmp_path):
    result = run(DRAW, tmp_path / "none.gds", "top")
    assert result.returncode == 1
    assert "no such file" in result.stderr


# GatPoly's marker in two pieces, as the kit's GFil.i asks of a long block
def gatpoly_in_two(left_stop, right_start, top=20000):
    markers = {spec: WHOLE for spec in NOFILL if spec != (5, 23)}

    def draw(layout, top_cell):
        keepout(markers)(layout, top_cell)
        paint(layout, top_cell, (5, 23), 0, 0, left_stop, top)
        paint(layout, top_cell, (5, 23), right_start, 0, 40000, top)
    return draw


def test_gatpoly_cut_under_filler_passes(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, gatpoly_in_two(20000, 20350))
    result = run(CHECK, path, "top")
    assert result.returncode == 0, result.stderr


def test_gatpoly_cut_as_wide_as_filler_fails(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, gatpoly_in_two(20000, 20700))
    result = run(CHECK, path, "top")
    assert result.returncode == 1
    assert "GatPoly.nofill (5/23) leaves 14.0000 um2" in result.stderr


def test_gatpoly_cut_and_short_top_fails(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, gatpoly_in_two(20000, 20350, top=19999))
    result = run(CHECK, path, "top")
    assert result.returncode == 1
    assert "GatPoly.nofill (5/23) leaves" in result.stderr


def test_long_block_gets_gatpoly_pieces(tmp_path):
    path = tmp_path / "long.gds"

    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 1000000, 20000)
    write_layout(path, draw)
    assert run(DRAW, path, "top").returncode == 0
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("top")
    pieces = [shape.box for shape in top.shapes(layout.find_layer(5, 23)).each()]
    assert len(pieces) == 3
    assert max(piece.width() for piece in pieces) <= 400000
    assert run(CHECK, path, "top").returncode == 0


def test_no_kit_fails(tmp_path):
    path = tmp_path / "block.gds"
    write_layout(path, draw_block)
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, str(DRAW), str(path), "top"], capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
    assert run(CHECK, path, "top").returncode == 1
