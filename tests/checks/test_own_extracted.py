import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "own_extracted.py"
CASES = ROOT / "tests" / "cases" / "own_extracted"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)

TAN = math.tan(math.pi / 8)

# TopMetal2 to substrate in the kit's Magic extraction rules (nominal)
TOPMETAL2_AREA_AF_UM2 = 3.233
TOPMETAL2_FRINGE_AF_UM = 31.175

# the marker reaches 30 um past the turns at the leads, as port_inductor's does
LEAD_INSIDE = 30.0
LEAD_OUTSIDE = 20.0
LEAD_X = 15.0
PIN_HEIGHT = 1.0


class Drawing:
    """Shapes in um, snapped to the 5 nm grid when written."""

    def __init__(self):
        self.regions = {}
        self.texts = []

    def add(self, spec, shape):
        self.regions.setdefault(spec, db.Region()).insert(shape.to_itype(0.001))

    def box(self, spec, x1, y1, x2, y2):
        self.add(spec, db.DBox(x1, y1, x2, y2))

    def path(self, spec, points, width, end_extension=0.0):
        self.add(spec, db.DPath([db.DPoint(x, y) for x, y in points], width, 0.0, end_extension))

    def text(self, spec, name, x, y):
        self.texts.append((spec, name, x, y))

    def write(self, path, cell_name="port_case"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell_name)
        for spec, region in self.regions.items():
            top.shapes(layout.layer(*spec)).insert(region.merged().snapped(5, 5))
        for spec, name, x, y in self.texts:
            top.shapes(layout.layer(*spec)).insert(db.DText(name, db.DTrans(x, y)).to_itype(0.001))
        layout.write(str(path))


def draw_spiral(drawing, w=10.0, s=2.1, d=90.0, inner_w=None, pins=("LA", "LB")):
    """Symmetric two-turn octagon about the origin, leads down, crossover at the top.
    Returns the lowest y of the spiral's metal inside its marker."""
    inner_w = w if inner_w is None else inner_w
    inner = d / 2 + inner_w / 2
    outer = inner + inner_w / 2 + s + w / 2
    jog = (outer - inner) / 2
    end = jog + 4.0
    edge = outer + w / 2
    bottom = -(edge + LEAD_INSIDE)

    # LA lead, outer left half and crossover on TopMetal2, then the inner turn
    drawing.path(TOPMETAL2, [(-LEAD_X, bottom - LEAD_OUTSIDE), (-LEAD_X, -outer), (-outer * TAN, -outer),
                             (-outer, -outer * TAN), (-outer, outer * TAN), (-outer * TAN, outer),
                             (-jog, outer)], w, w / 2)
    drawing.path(TOPMETAL2, [(-jog, outer), (jog, inner), (inner * TAN, inner), (inner, inner * TAN),
                             (inner, -inner * TAN), (inner * TAN, -inner), (-inner * TAN, -inner),
                             (-inner, -inner * TAN), (-inner, inner * TAN), (-inner * TAN, inner),
                             (-end, inner)], inner_w)
    drawing.path(TOPMETAL2, [(end, outer), (outer * TAN, outer), (outer, outer * TAN), (outer, -outer * TAN),
                             (outer * TAN, -outer), (LEAD_X, -outer), (LEAD_X, bottom - LEAD_OUTSIDE)], w)

    # underpass on TopMetal1 with a via group at each end
    drawing.path(TOPMETAL1, [(-end - 8, inner), (-jog, inner), (jog, outer), (end + 8, outer)], inner_w)
    for x0, y0 in ((-end - 8, inner), (end, outer)):
        for column in range(3):
            for row in range(3):
                x = x0 + 1.0 + column * 2.2
                y = y0 - 3.0 + row * 2.2
                drawing.box(TOPVIA2, x, y, x + 0.9, y + 0.9)

    half = edge + 10.0
    drawing.box(IND, -half, bottom, half, half)
    drawing.box(PWELL_BLOCK, -half, bottom, half, half)
    drawing.text(TEXT, "inductor2", 0.0, 0.0)
    for name, x in zip(pins, (-LEAD_X, LEAD_X)):
        for spec in (IND_PIN, TOPMETAL2_PIN):
            drawing.box(spec, x - w / 2, bottom, x + w / 2, bottom + PIN_HEIGHT)
        for spec in (IND_TEXT, TOPMETAL2_PIN, TOPMETAL2_TEXT):
            drawing.text(spec, name, x, bottom + PIN_HEIGHT / 2)
    return bottom, edge


def draw_ground(drawing, y):
    """A substrate tie labelled vss, 40 um wide."""
    drawing.box(ACTIV, -20, y, 20, y + 1)
    drawing.box(PSD, -20.2, y - 0.2, 20.2, y + 1.2)
    for number in range(20):
        x = -19 + number * 2
        drawing.box(CONT, x, y + 0.42, x + 0.16, y + 0.58)
    drawing.box(METAL1, -20, y, 20, y + 1)
    drawing.box(METAL1_PIN, -20, y, 20, y + 1)
    for spec in (METAL1_PIN, METAL1_TEXT):
        drawing.text(spec, "vss", 0, y + 0.5)


def port_case(path, **options):
    drawing = Drawing()
    bottom, edge = draw_spiral(drawing, **options)
    draw_ground(drawing, bottom - LEAD_OUTSIDE - 40)
    drawing.write(path)
    return drawing, edge


def run_script(tmp_path, gds, schematic="port_case.spice", values="values_typical.tcl", cell="port_case",
               environment=None, options=()):
    output = tmp_path / "own.spice"
    command = [sys.executable, str(SCRIPT), str(gds), cell, str(CASES / schematic), str(output),
               "--work", str(tmp_path / "work"), "--values-tool", str(CASES / values)] + list(options)
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    return result, output


def elements(text):
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    return [words for words in lines if not words[0].startswith(".")]


def farads(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def assert_failed(result, output, *words):
    assert result.returncode != 0, result.stdout + result.stderr
    for word in words:
        assert word in result.stderr, result.stderr
    assert not output.exists()
    assert not output.with_name(output.name + ".partial").exists()


# one spiral

def test_one_spiral_gives_inductor_line_and_shunts(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)

    result, output = run_script(tmp_path, gds)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.splitlines()[0].startswith("* port_case: own extracted netlist, generated by")
    assert ".subckt port_case vss LA LB" in text.splitlines()

    lines = elements(text)
    inductors = [words for words in lines if "inductor2" in words]
    assert len(inductors) == 1
    inductor = inductors[0]
    assert inductor[:5] == ["X1", "LA", "LB", "vss", "inductor2"]
    sizes = dict(word.split("=") for word in inductor[5:])
    assert sizes["oxide"] == "0"
    assert sizes["nr_r"] == "2"
    # drawn sizes, 45 degree edges on the 5 nm grid measure a few nm narrow
    w = float(sizes["w"].rstrip("u"))
    s = float(sizes["s"].rstrip("u"))
    d = float(sizes["d"].rstrip("u"))
    assert w == pytest.approx(10.0, abs=0.005)
    assert s == pytest.approx(2.1, abs=0.005)
    assert d == pytest.approx(90.0, abs=0.03)

    # the stand-in's shunt values from the sizes it was given
    c_ox = w * 3.0e-15
    r_sub = d * 10.0
    c_sub = s * 2.0e-15
    for pin in ("LA", "LB"):
        oxide = [words for words in lines if words[0].startswith("C") and words[1] == pin and "_ox" in words[2]]
        assert len(oxide) == 1, lines
        inner = oxide[0][2]
        assert float(oxide[0][3]) == pytest.approx(c_ox, rel=1e-5)
        resistors = [words for words in lines if words[0].startswith("R") and words[1:3] == [inner, "vss"]]
        assert len(resistors) == 1
        assert float(resistors[0][3]) == pytest.approx(r_sub, rel=1e-5)
        substrate = [words for words in lines if words[0].startswith("C") and words[1:3] == [inner, "vss"]]
        assert len(substrate) == 1
        assert float(substrate[0][3]) == pytest.approx(c_sub, rel=1e-5)

    # Magic's part by hand: each lead is 10 by 21 um of TopMetal2 (20 um outside
    # the marker and the 1 um pin piece) over substrate, far from the rest
    magic = [words for words in lines if words[0].startswith("C") and not words[0].startswith("CX1")]
    lead_af = TOPMETAL2_AREA_AF_UM2 * 10 * 21 + TOPMETAL2_FRINGE_AF_UM * 2 * (10 + 21)
    assert sum(farads(words[3]) for words in magic) == pytest.approx(2 * lead_af * 1e-18, rel=0.02)

    # the netlist total, and Magic's total for the unchanged cell against the
    # spiral's TopMetal2 by hand (fringe between turns is shielded in Magic, so 15%)
    figures = re.search(r"([0-9.]+) fF in the netlist, ([0-9.]+) fF in Magic", result.stdout)
    assert figures, result.stdout
    total = 2 * lead_af * 1e-3 + 2 * (c_ox + c_sub) * 1e15
    assert float(figures.group(1)) == pytest.approx(total, abs=0.02)
    layout = db.Layout()
    layout.read(str(gds))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*TOPMETAL2))).merged()
    spiral_af = TOPMETAL2_AREA_AF_UM2 * metal.area() * 1e-6 + TOPMETAL2_FRINGE_AF_UM * metal.perimeter() * 1e-3
    assert float(figures.group(2)) == pytest.approx(spiral_af * 1e-3, rel=0.15)

    # the copy Magic extracted has no top metal left inside the marker but the pins
    cut = db.Layout()
    cut.read(str(tmp_path / "work" / "spiralless" / "port_case.gds"))
    top = cut.top_cell()
    marker = db.Region(top.begin_shapes_rec(cut.find_layer(*IND)))
    pins = db.Region(top.begin_shapes_rec(cut.find_layer(*IND_PIN)))
    for spec in (TOPMETAL2, TOPMETAL1, TOPVIA2):
        inside = db.Region(top.begin_shapes_rec(cut.find_layer(*spec))) & marker
        assert (inside - pins).is_empty()
    assert not (db.Region(top.begin_shapes_rec(cut.find_layer(*TOPMETAL2))) & pins).is_empty()


def test_schematic_sizes_on_request(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    result, output = run_script(tmp_path, gds, options=["--sizes", "schematic"])
    assert result.returncode == 0, result.stderr
    lines = elements(output.read_text())
    inductor = [words for words in lines if "inductor2" in words][0]
    assert inductor[5:] == ["w=10.000u", "s=2.100u", "d=90.000u", "nr_r=2", "oxide=0"]
    oxide = [words for words in lines if words[0] == "CX1_la_ox"][0]
    assert float(oxide[3]) == pytest.approx(10.0 * 3.0e-15, rel=1e-6)
    assert "w=9.998u" in result.stdout


def test_pin_nets_take_the_cell_ports_names(tmp_path):
    gds = tmp_path / "port_case.gds"
    drawing = Drawing()
    bottom, _ = draw_spiral(drawing)
    draw_ground(drawing, bottom - LEAD_OUTSIDE - 40)
    for name, x in (("P1", -LEAD_X), ("P2", LEAD_X)):
        drawing.box(TOPMETAL2_PIN, x - 5, bottom - LEAD_OUTSIDE, x + 5, bottom - LEAD_OUTSIDE + 1)
        for spec in (TOPMETAL2_PIN, TOPMETAL2_TEXT):
            drawing.text(spec, name, x, bottom - LEAD_OUTSIDE + 0.5)
    drawing.texts = [text for text in drawing.texts if text[0] == IND_TEXT or text[1] not in ("LA", "LB")]
    drawing.write(gds)

    result, output = run_script(tmp_path, gds, schematic="port_case_named.spice")
    assert result.returncode == 0, result.stderr
    inductor = [words for words in elements(output.read_text()) if "inductor2" in words]
    assert inductor[0][:5] == ["Xport", "P1", "P2", "vss", "inductor2"]


# two spirals in instances of one cell, wired in the top cell

SPIRAL_PITCH = 300.0


def block_case(path, plates=None):
    """Two instances of one spiral cell in series, turned as the block turns
    them: the left one's leads face right and the right one's face left, LA
    the lower lead of each. rf_in leaves the left LA downwards, rf_out the
    right LB upwards, and a Z of TopMetal2 joins the left LB to the right LA.
    plates: a function of the turns' apothem giving (spec, box) shapes of the top cell."""
    spiral = Drawing()
    bottom, edge = draw_spiral(spiral)
    end = -bottom + LEAD_OUTSIDE
    left_end = end
    right_end = SPIRAL_PITCH - end
    w = 10.0

    top = Drawing()
    top.box(TOPMETAL2, left_end - w, -150, left_end, -LEAD_X + w / 2)
    top.box(TOPMETAL2, left_end - w, LEAD_X - w / 2, 155, LEAD_X + w / 2)
    top.box(TOPMETAL2, 145, -LEAD_X - w / 2, 155, LEAD_X + w / 2)
    top.box(TOPMETAL2, 145, -LEAD_X - w / 2, right_end + w, -LEAD_X + w / 2)
    top.box(TOPMETAL2, right_end, LEAD_X - w / 2, right_end + w, 150)
    for name, x, y in (("rf_in", left_end - w, -150), ("rf_out", right_end, 149)):
        top.box(TOPMETAL2_PIN, x, y, x + w, y + 1)
        for spec in (TOPMETAL2_PIN, TOPMETAL2_TEXT):
            top.text(spec, name, x + w / 2, y + 0.5)
    draw_ground(top, -220)
    for spec, box in (plates(edge) if plates else []):
        top.box(spec, *box)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("spiral_cell")
    block = layout.create_cell("block_case")
    for drawing, target in ((spiral, cell), (top, block)):
        for spec, region in drawing.regions.items():
            target.shapes(layout.layer(*spec)).insert(region.merged().snapped(5, 5))
        for spec, name, x, y in drawing.texts:
            target.shapes(layout.layer(*spec)).insert(db.DText(name, db.DTrans(x, y)).to_itype(0.001))
    block.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, 0, 0)))
    block.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M45, round(SPIRAL_PITCH * 1000), 0)))
    layout.write(str(path))


@pytest.mark.parametrize("schematic", ["block_case.spice", "block_case_reversed.spice"])
def test_two_spirals_in_instances(tmp_path, schematic):
    gds = tmp_path / "block_case.gds"
    block_case(gds)
    result, output = run_script(tmp_path, gds, schematic=schematic, cell="block_case")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert ".subckt block_case rf_in rf_out vss" in text.splitlines()

    # named after the schematic instance whose ports each reaches, in either order of the schematic
    inductors = {words[0]: words for words in elements(text) if "inductor2" in words}
    assert sorted(inductors) == ["Xinductor_in", "Xinductor_out"]
    first = inductors["Xinductor_in"]
    second = inductors["Xinductor_out"]
    assert first[1] == "rf_in" and first[3:5] == ["vss", "inductor2"]
    assert second[2] == "rf_out" and second[3:5] == ["vss", "inductor2"]
    assert first[2] == second[1]
    assert first[2] not in ("rf_in", "rf_out", "vss")

    # both turned spirals measure as drawn
    for words in (first, second):
        sizes = dict(word.split("=") for word in words[5:])
        assert float(sizes["w"].rstrip("u")) == pytest.approx(10.0, abs=0.005)
        assert float(sizes["s"].rstrip("u")) == pytest.approx(2.1, abs=0.005)
        assert float(sizes["d"].rstrip("u")) == pytest.approx(90.0, abs=0.03)
        assert sizes["nr_r"] == "2"

    # each spiral's shunts on its own pins' nets
    lines = elements(text)
    for name, words in inductors.items():
        for end, net in (("la", words[1]), ("lb", words[2])):
            oxide = [line for line in lines if line[0] == f"C{name}_{end}_ox"]
            assert len(oxide) == 1 and oxide[0][1] == net

    # the copy Magic extracted keeps nothing of either spiral inside its marker but the pins
    cut = db.Layout()
    cut.read(str(tmp_path / "work" / "spiralless" / "block_case.gds"))
    top = cut.top_cell()
    markers = db.Region(top.begin_shapes_rec(cut.find_layer(*IND)))
    assert markers.count() == 2
    pins = db.Region(top.begin_shapes_rec(cut.find_layer(*IND_PIN)))
    for spec in (TOPMETAL2, TOPMETAL1, TOPVIA2):
        inside = db.Region(top.begin_shapes_rec(cut.find_layer(*spec))) & markers
        assert (inside - pins).is_empty()


@pytest.mark.parametrize("distance, passes", [(29.995, False), (30.0, True)])
def test_clearance_of_a_turned_instance(tmp_path, distance, passes):
    # a Metal1 plate of the top cell under the right spiral's bottom flat
    gds = tmp_path / "block_case.gds"
    block_case(gds, plates=lambda edge: [(METAL1, (SPIRAL_PITCH - 10, -edge - distance - 20,
                                                   SPIRAL_PITCH + 10, -edge - distance))])
    result, output = run_script(tmp_path, gds, schematic="block_case.spice", cell="block_case")
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert_failed(result, output, "spiral Xinductor_out at", "Metal1 (8/0) at 29.995 um")


# sizes against the schematic

@pytest.mark.parametrize("outer, inner", [(8.0, 8.0), (8.0, 10.0), (10.0, 8.0)])
def test_drawn_width_unlike_schematic_fails(tmp_path, outer, inner):
    gds = tmp_path / "port_case.gds"
    port_case(gds, w=outer, inner_w=inner)

    result, output = run_script(tmp_path, gds)
    assert_failed(result, output, "spiral at (0.000, -10.000) um", "does not match X1")
    width = re.search(r"drawn w ([0-9.]+) um against 10\.000 um", result.stderr)
    assert width, result.stderr
    assert float(width.group(1)) == pytest.approx(8.0, abs=0.005)


def test_schematic_inductor_without_spiral_fails(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    result, output = run_script(tmp_path, gds, schematic="port_case_two.spice")
    assert_failed(result, output, "X2", "has no spiral")


def test_inductor_inside_own_subcircuit_fails(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    result, output = run_script(tmp_path, gds, schematic="port_case_nested.spice")
    assert_failed(result, output, "Xwrapped", "call inductor2 directly")


def test_marker_without_inductor2_text_fails(tmp_path):
    gds = tmp_path / "port_case.gds"
    drawing, _ = port_case(gds)
    drawing.texts = [text for text in drawing.texts if text[1] != "inductor2"]
    drawing.write(gds)
    result, output = run_script(tmp_path, gds)
    assert_failed(result, output, "holds no inductor2 text")


# capacitance against Magic's

def test_netlist_under_half_of_magic_fails(tmp_path):
    # The stand-in's oxide shunts are a few tenths of a fF, so the netlist loses
    # the spiral's own capacitance (about 70 fF in Magic) that they should replace.
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    result, output = run_script(tmp_path, gds, values="values_small.tcl")
    assert_failed(result, output, "under half of Magic's")
    figures = re.search(r"holds ([0-9.]+) fF, under half of Magic's ([0-9.]+) fF", result.stderr)
    assert figures, result.stderr
    assert float(figures.group(1)) < 0.5 * float(figures.group(2))
    assert float(figures.group(1)) == pytest.approx(5.22 + 2 * 0.11, abs=0.05)


# clearance

def plate(drawing, spec, edge, distance, side):
    """A 20 by 30 um plate beside the outer turn's flat left or right side."""
    if side == "left":
        drawing.box(spec, -edge - distance - 20, -15, -edge - distance, 15)
    else:
        drawing.box(spec, edge + distance, -15, edge + distance + 20, 15)


@pytest.mark.parametrize("distance, passes", [(29.995, False), (30.0, True)])
def test_clearance_limit(tmp_path, distance, passes):
    gds = tmp_path / "port_case.gds"
    drawing, edge = port_case(gds)
    plate(drawing, METAL1, edge, distance, "left")
    drawing.write(gds)

    result, output = run_script(tmp_path, gds)
    if passes:
        assert result.returncode == 0, result.stderr
        assert output.exists()
    else:
        assert_failed(result, output, "Metal1 (8/0) at 29.995 um", "30 um clearance")


@pytest.mark.parametrize("left, right", [(20.0, 25.0), (25.0, 20.0)])
def test_clearance_names_least_distance(tmp_path, left, right):
    gds = tmp_path / "port_case.gds"
    drawing, edge = port_case(gds)
    plate(drawing, METAL1, edge, left, "left")
    plate(drawing, METAL1, edge, right, "right")
    plate(drawing, METAL2, edge, 27.0, "left")
    drawing.write(gds)

    result, output = run_script(tmp_path, gds)
    assert_failed(result, output, "Metal1 (8/0) at 20.000 um, Metal2 (10/0) at 27.000 um")


@pytest.mark.parametrize("distance, passes", [(29.995, False), (30.0, True)])
def test_ring_across_the_leads(tmp_path, distance, passes):
    # a Metal1 ring 1 um wide around the turns, under the leads' stubs near the
    # marker's edge: only its distance from the turns counts
    gds = tmp_path / "port_case.gds"
    drawing, edge = port_case(gds)
    inner = edge + distance
    for box in ((-inner - 1, -inner - 1, inner + 1, -inner), (-inner - 1, inner, inner + 1, inner + 1),
                (-inner - 1, -inner, -inner, inner), (inner, -inner, inner + 1, inner)):
        drawing.box(METAL1, *box)
    drawing.write(gds)

    result, output = run_script(tmp_path, gds)
    if passes:
        assert result.returncode == 0, result.stderr
    else:
        assert_failed(result, output, "Metal1 (8/0) at 29.995 um")


def test_fill_keep_out_and_leads_are_allowed(tmp_path):
    gds = tmp_path / "port_case.gds"
    drawing, edge = port_case(gds)
    drawing.box((8, 23), -edge - 40, -edge - 80, edge + 40, edge + 40)
    drawing.box((134, 23), -edge - 40, -edge - 80, edge + 40, edge + 40)
    drawing.write(gds)
    result, output = run_script(tmp_path, gds)
    assert result.returncode == 0, result.stderr


# missing, truncated and garbled inputs

@pytest.mark.parametrize("missing", ["gds", "cell", "schematic", "magicrc", "values"])
def test_missing_input_fails(tmp_path, missing):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    arguments = {"gds": gds}
    environment = None
    if missing == "gds":
        arguments["gds"] = tmp_path / "absent.gds"
        expected = "absent.gds: no such file"
    elif missing == "cell":
        arguments["cell"] = "nocell"
        expected = "no cell nocell"
    elif missing == "schematic":
        arguments["schematic"] = "absent.spice"
        expected = "absent.spice: no such file"
    elif missing == "magicrc":
        environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
        expected = "ihp-sg13g2.magicrc: no such file"
    else:
        arguments["values"] = "absent.tcl"
        expected = "absent.tcl: no such file"

    result, output = run_script(tmp_path, environment=environment, **arguments)
    assert_failed(result, output, expected)


def test_schematic_without_cell_fails(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    result, output = run_script(tmp_path, gds, schematic="other_cell.spice")
    assert_failed(result, output, "other_cell.spice: no subcircuit port_case")


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, damage):
    gds = tmp_path / "port_case.gds"
    if damage == "text":
        gds.write_text("this is not a stream file\n")
    else:
        port_case(gds)
        gds.write_bytes(gds.read_bytes()[:300])
    result, output = run_script(tmp_path, gds)
    assert_failed(result, output, str(gds))


def test_garbled_schematic_fails(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    result, output = run_script(tmp_path, gds, schematic="port_case_garbled.spice")
    assert_failed(result, output, "X1 has w=abc, not a number")


def test_truncated_schematic_fails(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    schematic = tmp_path / "truncated.spice"
    schematic.write_text("".join((CASES / "port_case.spice").read_text().splitlines(keepends=True)[:-1]))
    result, output = run_script(tmp_path, gds, schematic=schematic)
    assert_failed(result, output, "subcircuit port_case has no .ends")


def test_garbled_values_fail(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    result, output = run_script(tmp_path, gds, values="values_garbled.tcl")
    assert_failed(result, output, "unreadable line 'end_r_sub'")


@pytest.mark.parametrize("status", [139, 0])
def test_magic_crash_fails(tmp_path, status):
    # a magic on the PATH that stops without a netlist, with and without an error status
    gds = tmp_path / "port_case.gds"
    port_case(gds)
    tools = tmp_path / "tools"
    tools.mkdir()
    magic = tools / "magic"
    magic.write_text(f"#!/bin/sh\necho 'Segmentation fault'\nexit {status}\n")
    magic.chmod(0o755)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    result, output = run_script(tmp_path, gds, environment=environment)
    assert_failed(result, output, "magic failed on", f"exit {status}")


def test_failure_removes_old_netlist(tmp_path):
    gds = tmp_path / "port_case.gds"
    port_case(gds, w=8.0)
    output = tmp_path / "own.spice"
    output.write_text("* an older netlist\n")
    result, output = run_script(tmp_path, gds)
    assert_failed(result, output, "removed the old")


def test_floating_nets():
    sys.path.insert(0, str(ROOT / "layout"))
    from own_extracted import floating_nets
    body = ["C0 a_1# a_2# 0.1f", "C1 a_2# vss 0.2f", "C2 LA vss 1f", "R0 n1 n2 0.5",
            "C3 n1 a_3# 0.1f", "X0 n2 g s vss sg13_lv_nmos w=5u l=0.13u", "C4 g a_4# 0.1f"]
    # a_1# and a_2# float together, a_3# and a_4# hang off wired nets by capacitors only
    assert floating_nets(body, {"LA", "vss"}) == ["a_1#", "a_2#", "a_3#", "a_4#"]
    assert floating_nets(["C0 LA vss 1f"], {"LA", "vss"}) == []
