import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gds_case import ACTIV, CONT, EXTBLOCK, GATPOLY, METAL1, NWELL, POLYRES, PSD, SALBLOCK, paint, write_layout

SCRIPT = Path(__file__).resolve().parents[2] / "checks" / "substrate_ties.py"


# unit pitch of rppd_array, in nm
PITCH_X = 2180
PITCH_Y = 3040
RING_WIDTH = 300
CLEARANCE = 1500


def run_check(*paths):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(path) for path in paths],
                          capture_output=True, text=True)


def um(box):
    return f"({box[0] / 1000:.3f}, {box[1] / 1000:.3f}; {box[2] / 1000:.3f}, {box[3] / 1000:.3f})"


# rppd as Magic writes it, with EXTBlock added: PolyRes body, GatPoly heads
def unit_cell(layout):
    unit = layout.cell("unit")
    if unit is not None:
        return unit
    unit = layout.create_cell("unit")
    paint(layout, unit, POLYRES, 0, 0, 2000, 2000)
    paint(layout, unit, GATPOLY, 0, 2000, 2000, 2430)
    paint(layout, unit, GATPOLY, 0, -430, 2000, 0)
    paint(layout, unit, PSD, -180, -610, 2180, 2610)
    paint(layout, unit, EXTBLOCK, -180, -610, 2180, 2610)
    paint(layout, unit, SALBLOCK, -200, 0, 2200, 2000)
    for y in (2130, -290):
        paint(layout, unit, CONT, 920, y, 1080, y + 160)
        paint(layout, unit, METAL1, 20, y - 20, 1980, y + 180)
    return unit


def draw_array(layout, cell, x, y, rows=2, columns=2):
    """A grid of units with its lower left body at (x, y). Returns the array's box."""
    unit = unit_cell(layout)
    for row in range(rows):
        for column in range(columns):
            offset = db.Trans(x + column * PITCH_X, y + row * PITCH_Y)
            cell.insert(db.CellInstArray(unit.cell_index(), offset))
    return (x, y, x + (columns - 1) * PITCH_X + 2000, y + (rows - 1) * PITCH_Y + 2000)


def ring_sides(inner, width):
    left, bottom, right, top = inner
    return {
        "bottom": (left - width, bottom - width, right + width, bottom),
        "top": (left - width, top, right + width, top + width),
        "left": (left - width, bottom, left, top),
        "right": (right, bottom, right + width, top),
    }


def draw_ring(layout, cell, inner, gap=None, contacts=True):
    """p+ tie ring of RING_WIDTH around an inner box, with an optional gap (side, start, end)."""
    pieces = []
    for side, box in ring_sides(inner, RING_WIDTH).items():
        if gap is None or gap[0] != side:
            pieces.append(box)
        elif side in ("top", "bottom"):
            pieces += [(box[0], box[1], gap[1], box[3]), (gap[2], box[1], box[2], box[3])]
        else:
            pieces += [(box[0], box[1], box[2], gap[1]), (box[0], gap[2], box[2], box[3])]

    for box in pieces:
        paint(layout, cell, ACTIV, *box)
        paint(layout, cell, PSD, box[0] - 30, box[1] - 30, box[2] + 30, box[3] + 30)
        paint(layout, cell, METAL1, box[0] + 70, box[1] + 70, box[2] - 70, box[3] - 70)
        if not contacts:
            continue
        middle_x = (box[0] + box[2]) // 2
        middle_y = (box[1] + box[3]) // 2
        paint(layout, cell, CONT, middle_x - 80, middle_y - 80, middle_x + 80, middle_y + 80)


def around(box, clearance=CLEARANCE):
    return (box[0] - clearance, box[1] - clearance, box[2] + clearance, box[3] + clearance)


def array_line(stdout, box):
    lines = [line for line in stdout.splitlines() if um(box) in line]
    assert len(lines) == 1, stdout
    return lines[0]


# closed ring

@pytest.mark.parametrize("nesting", ["flat", "nested"])
def test_closed_ring_passes(tmp_path, nesting):
    path = tmp_path / "ringed.gds"
    boxes = []

    def draw(layout, top):
        cell = top
        if nesting == "nested":
            cell = layout.create_cell("block")
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
        boxes.append(draw_array(layout, cell, 0, 0))
        draw_ring(layout, cell, around(boxes[0]))

    write_layout(path, draw)
    result = run_check(path)
    assert result.returncode == 0, result.stdout + result.stderr
    line = array_line(result.stdout, boxes[0])
    assert line.startswith("top: ")
    assert "4 bodies: pass" in line
    assert len(result.stdout.splitlines()) == 1


def test_arrays_on_either_side_of_a_shared_wall_pass(tmp_path):
    path = tmp_path / "shared.gds"
    boxes = []

    # bodies 1.5 um apart across the wall, closer than the array spacing
    def draw(layout, top):
        left = draw_array(layout, top, 0, 0)
        right = draw_array(layout, top, left[2] + 1500, 0)
        boxes.extend([left, right])
        draw_ring(layout, top, (left[0] - 600, left[1] - 600, right[2] + 600, right[3] + 600))
        wall = (left[2] + 600, left[1] - 600, right[0] - 600, left[3] + 600)
        paint(layout, top, ACTIV, *wall)
        paint(layout, top, PSD, *wall)
        paint(layout, top, CONT, wall[0] + 70, 1000, wall[0] + 230, 1160)

    write_layout(path, draw)
    result = run_check(path)
    assert result.returncode == 0, result.stdout + result.stderr
    for box in boxes:
        assert "4 bodies: pass" in array_line(result.stdout, box)


# open or missing ring

@pytest.mark.parametrize("side", ["top", "left"])
def test_ring_with_a_gap_fails_and_says_where(tmp_path, side):
    path = tmp_path / "gap.gds"
    box = (0, 0, 4180, 5040)
    inner = around(box)
    if side == "top":
        gap = ("top", 1000, 2000)
        place = f"y {(inner[3] + RING_WIDTH) / 1000:.3f}, x 1.000 to 2.000 um"
    else:
        gap = ("left", 2000, 3200)
        place = f"x {(inner[0] - RING_WIDTH) / 1000:.3f}, y 2.000 to 3.200 um"

    def draw(layout, top):
        draw_array(layout, top, 0, 0)
        draw_ring(layout, top, inner, gap=gap)

    write_layout(path, draw)
    result = run_check(path)
    assert result.returncode != 0
    line = array_line(result.stdout, box)
    assert "FAIL" in line
    assert "ring open at " + place in line


def test_array_without_ring_fails(tmp_path):
    path = tmp_path / "bare.gds"
    write_layout(path, lambda layout, top: draw_array(layout, top, 0, 0))
    result = run_check(path)
    assert result.returncode != 0
    line = array_line(result.stdout, (0, 0, 4180, 5040))
    assert "FAIL, no substrate tie within" in line


@pytest.mark.parametrize("order", ["ringed first", "unringed first"])
def test_one_of_two_arrays_unringed_fails(tmp_path, order):
    path = tmp_path / "pair.gds"
    boxes = {}

    def draw(layout, top):
        for index, name in enumerate(["ringed", "unringed"] if order == "ringed first"
                                     else ["unringed", "ringed"]):
            boxes[name] = draw_array(layout, top, index * 30000, 0)
            if name == "ringed":
                draw_ring(layout, top, around(boxes[name]))

    write_layout(path, draw)
    result = run_check(path)
    assert result.returncode != 0
    assert len(result.stdout.splitlines()) == 2, result.stdout
    assert "4 bodies: pass" in array_line(result.stdout, boxes["ringed"])
    assert "4 bodies: FAIL" in array_line(result.stdout, boxes["unringed"])


@pytest.mark.parametrize("fault", ["no contacts", "in nwell"])
def test_ring_that_is_no_tie_fails(tmp_path, fault):
    path = tmp_path / "not_tie.gds"
    box = (0, 0, 4180, 5040)

    def draw(layout, top):
        draw_array(layout, top, 0, 0)
        draw_ring(layout, top, around(box), contacts=(fault == "in nwell"))
        if fault == "in nwell":
            for side in ring_sides(around(box, CLEARANCE - 400), RING_WIDTH + 800).values():
                paint(layout, top, NWELL, *side)

    write_layout(path, draw)
    result = run_check(path)
    assert result.returncode != 0
    assert "FAIL, no substrate tie within" in array_line(result.stdout, box)


# no rppd, missing or broken input

def test_layout_without_rppd_fails_with_its_own_message(tmp_path):
    path = tmp_path / "plain.gds"

    def draw(layout, top):
        paint(layout, top, GATPOLY, 0, 0, 2000, 2000)
        paint(layout, top, PSD, -200, -200, 2200, 2200)
        draw_ring(layout, top, around((0, 0, 2000, 2000)))

    write_layout(path, draw)
    result = run_check(path)
    assert result.returncode != 0
    assert "FAIL, no rppd body in" in result.stdout
    assert "pass" not in result.stdout


def test_every_file_is_checked(tmp_path):
    ringed = tmp_path / "ringed.gds"
    absent = tmp_path / "absent.gds"
    box = (0, 0, 4180, 5040)

    def draw(layout, top):
        draw_array(layout, top, 0, 0)
        draw_ring(layout, top, around(box))

    write_layout(ringed, draw)
    result = run_check(absent, ringed)
    assert result.returncode != 0
    assert str(absent) in result.stderr
    assert "pass" in array_line(result.stdout, box)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.gds"
    result = run_check(path)
    assert result.returncode != 0
    assert str(path) in result.stderr
    assert "no such file" in result.stderr


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, damage):
    path = tmp_path / "garbled.gds"
    if damage == "text":
        path.write_text("this is not a stream file\n")
    else:
        write_layout(path, lambda layout, top: draw_array(layout, top, 0, 0))
        path.write_bytes(path.read_bytes()[:200])

    result = run_check(path)
    assert result.returncode != 0
    assert str(path) in result.stderr
    assert result.stdout == ""


def test_two_top_cells_fail(tmp_path):
    path = tmp_path / "two_tops.gds"

    def draw(layout, top):
        draw_array(layout, top, 0, 0)
        draw_ring(layout, top, around((0, 0, 4180, 5040)))
        layout.create_cell("stray")

    write_layout(path, draw)
    result = run_check(path)
    assert result.returncode != 0
    assert "top cell" in result.stderr
