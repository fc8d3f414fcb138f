import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gds_case import METAL1, paint, write_layout

SCRIPT = Path(__file__).resolve().parents[2] / "layout" / "lef.py"

# the kit's layer numbers, written out here
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def run_lef(gds, out, cell="top", *extra, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), cell, str(out), *extra],
                          capture_output=True, text=True, env=env)


def label(layout, cell, spec, name, x, y):
    cell.shapes(layout.layer(*spec)).insert(db.Text(name, db.Trans(x, y)))


def pin(layout, cell, metal, pin_spec, text_spec, name, box, at=None):
    """Metal, pin shape and label of one port; the label at the box centre unless given."""
    if metal is not None:
        paint(layout, cell, metal, *box)
    paint(layout, cell, pin_spec, *box)
    x, y = at or ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    label(layout, cell, text_spec, name, x, y)


def parse(path):
    """Header values, pins and obstructions of a one-macro LEF, rectangles in um."""
    lef = {"pins": {}, "obs": {}, "lines": path.read_text().splitlines()}
    pin_name = layer = None
    ports = None
    in_obs = False
    for line in lef["lines"][1:]:
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] in ("SIZE", "FOREIGN", "ORIGIN", "CLASS", "SYMMETRY", "DATABASE", "VERSION"):
            lef.setdefault(words[0], words[1:])
        elif words[0] == "PIN":
            pin_name = words[1]
            lef["pins"][pin_name] = {"ports": []}
        elif words[0] in ("DIRECTION", "USE") and pin_name:
            lef["pins"][pin_name][words[0]] = words[1]
        elif words[0] == "PORT":
            ports = []
            lef["pins"][pin_name]["ports"].append(ports)
        elif words[0] == "OBS":
            in_obs = True
        elif words[0] == "LAYER":
            layer = words[1]
            if ports is not None:
                ports.append(layer)
        elif words[0] == "RECT":
            rect = tuple(float(value) for value in words[1:5])
            if in_obs:
                lef["obs"].setdefault(layer, []).append(rect)
            else:
                ports.append(rect)
        elif words[0] == "END" and len(words) == 1:
            ports = None
            in_obs = False
        elif words[0] == "END" and words[1] == pin_name:
            pin_name = None
    return lef


def um_region(rects):
    region = db.Region()
    for rect in rects:
        region.insert(db.Box(*(round(value * 1000) for value in rect)))
    return region.merged()


def pin_rects(lef, name):
    return [item for port in lef["pins"][name]["ports"] for item in port[1:]]


def pin_layers(lef, name):
    return [port[0] for port in lef["pins"][name]["ports"]]


# a 20 by 10 um block: a subcell's Metal1, code_0 on Metal2 and vss on TopMetal2
def draw_two_pins(offset=(0, 0)):
    def draw(layout, top):
        leaf = layout.create_cell("leaf")
        paint(layout, leaf, METAL1, 0, 0, 20000, 10000)
        top.insert(db.CellInstArray(leaf.cell_index(), db.Trans(0, 0)))
        paint(layout, top, METAL2, 2000, 5000, 2200, 10000)
        pin(layout, top, None, METAL2_PIN, METAL2_TEXT, "code_0", (2000, 9000, 2200, 10000))
        paint(layout, top, TOPMETAL2, 10000, 0, 20000, 4000)
        pin(layout, top, None, TOPMETAL2_PIN, TOPMETAL2_TEXT, "vss", (14000, 0, 16000, 1000))
        top.transform(db.Trans(*offset))
    return draw


def test_two_pins(tmp_path):
    gds = tmp_path / "block.gds"
    out = tmp_path / "lef" / "block.lef"
    write_layout(gds, draw_two_pins())

    result = run_lef(gds, out)
    assert result.returncode == 0, result.stderr
    assert "20.000 by 10.000 um, 2 pins" in result.stdout
    lef = parse(out)
    assert lef["lines"][0].startswith("# written by layout/lef.py")
    assert lef["VERSION"] == ["5.8"]
    assert lef["DATABASE"] == ["MICRONS", "1000"]
    assert lef["CLASS"] == ["BLOCK"]
    assert lef["ORIGIN"] == ["0", "0"]
    assert lef["FOREIGN"] == ["top", "0.000", "0.000"]
    assert lef["SIZE"] == ["20.000", "BY", "10.000"]
    assert lef["SYMMETRY"] == ["X", "Y"]

    assert list(lef["pins"]) == ["code_0", "vss"]
    code, vss = lef["pins"]["code_0"], lef["pins"]["vss"]
    assert (code["DIRECTION"], code["USE"]) == ("INPUT", "SIGNAL")
    assert code["ports"] == [["Metal2", (2.0, 9.0, 2.2, 10.0)]]
    assert (vss["DIRECTION"], vss["USE"]) == ("INOUT", "GROUND")
    assert vss["ports"] == [["TopMetal2", (14.0, 0.0, 16.0, 1.0)]]

    assert list(lef["obs"]) == ROUTING
    outline = db.Region(db.Box(0, 0, 20000, 10000))
    taken = {"Metal2": um_region(pin_rects(lef, "code_0")), "TopMetal2": um_region(pin_rects(lef, "vss"))}
    for layer, rects in lef["obs"].items():
        obs = um_region(rects)
        pins = taken.get(layer, db.Region())
        assert (obs & pins).is_empty(), layer
        assert ((obs + pins) ^ outline).is_empty(), layer
    assert lef["obs"]["Metal1"] == [(0.0, 0.0, 20.0, 10.0)]


def test_origin_moved_to_lower_left(tmp_path):
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_pins(offset=(-3000, 2500)))
    assert run_lef(gds, tmp_path / "block.lef").returncode == 0

    write_layout(tmp_path / "plain.gds", draw_two_pins())
    assert run_lef(tmp_path / "plain.gds", tmp_path / "plain.lef").returncode == 0
    moved, plain = parse(tmp_path / "block.lef"), parse(tmp_path / "plain.lef")
    assert moved["FOREIGN"] == ["top", "3.000", "-2.500"]
    assert moved["SIZE"] == plain["SIZE"]
    assert moved["pins"] == plain["pins"]
    assert moved["obs"] == plain["obs"]


# the keep-out past the metal at the sides, the pins still at the edges
def test_keepout_beyond_metal_is_obstructed(tmp_path):
    def draw(layout, top):
        draw_two_pins()(layout, top)
        for spec in NOFILL:
            paint(layout, top, spec, -1000, 0, 21000, 10000)

    gds = tmp_path / "block.gds"
    out = tmp_path / "block.lef"
    write_layout(gds, draw)
    assert run_lef(gds, out).returncode == 0
    lef = parse(out)
    assert lef["SIZE"] == ["22.000", "BY", "10.000"]
    assert pin_rects(lef, "code_0") == [(3.0, 9.0, 3.2, 10.0)]
    outline = db.Region(db.Box(0, 0, 22000, 10000))
    for layer, rects in lef["obs"].items():
        pins = um_region([rect for name in lef["pins"] for port in lef["pins"][name]["ports"]
                          if port[0] == layer for rect in port[1:]])
        assert ((um_region(rects) + pins) ^ outline).is_empty(), layer


def test_pins_in_port_order(tmp_path):
    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 20000, 10000)
        for x, name in [(1000, "vss"), (3000, "code_10"), (5000, "code_2"), (7000, "rf_in"), (9000, "enable")]:
            pin(layout, top, METAL2, METAL2_PIN, METAL2_TEXT, name, (x, 9000, x + 200, 10000))

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    assert run_lef(gds, tmp_path / "block.lef").returncode == 0
    lef = parse(tmp_path / "block.lef")
    assert list(lef["pins"]) == ["rf_in", "code_2", "code_10", "enable", "vss"]
    assert lef["pins"]["rf_in"]["DIRECTION"] == "INOUT"
    assert lef["pins"]["enable"]["DIRECTION"] == "INPUT"


# two Metal2 pieces under one pin shape; the label picks its own piece
@pytest.mark.parametrize("x, expected", [(1200, (1.0, 9.0, 1.4, 10.0)), (1800, (1.6, 9.0, 2.0, 10.0))])
def test_pin_takes_the_piece_under_its_label(tmp_path, x, expected):
    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 20000, 10000)
        paint(layout, top, METAL2, 1000, 5000, 1400, 10000)
        paint(layout, top, METAL2, 1600, 5000, 2000, 10000)
        pin(layout, top, None, METAL2_PIN, METAL2_TEXT, "code_0", (1000, 9000, 2000, 10000), at=(x, 9500))

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 0, result.stderr
    lef = parse(tmp_path / "block.lef")
    assert pin_rects(lef, "code_0") == [expected]
    assert (um_region(lef["obs"]["Metal2"]) & um_region([expected])).is_empty()


def test_pin_over_a_slanted_edge_stays_on_metal(tmp_path):
    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 20000, 10000)
        corner = [(1000, 5000), (3000, 5000), (3000, 10000), (2000, 10000), (1000, 9000)]
        top.shapes(layout.layer(*METAL2)).insert(db.Polygon([db.Point(*point) for point in corner]))
        pin(layout, top, None, METAL2_PIN, METAL2_TEXT, "code_0", (1000, 9000, 3000, 10000), at=(2500, 9500))

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    assert run_lef(gds, tmp_path / "block.lef").returncode == 0
    assert pin_rects(parse(tmp_path / "block.lef"), "code_0") == [(2.0, 9.0, 3.0, 10.0)]


# the label on the metal's edge, then one database unit past it
@pytest.mark.parametrize("x, passes", [(2200, True), (2201, False)])
def test_label_off_its_metal_fails(tmp_path, x, passes):
    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 20000, 10000)
        paint(layout, top, METAL2, 2000, 5000, 2200, 10000)
        pin(layout, top, None, METAL2_PIN, METAL2_TEXT, "code_3", (2000, 9000, 2400, 10000), at=(x, 9500))

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    result = run_lef(gds, tmp_path / "block.lef")
    if passes:
        assert result.returncode == 0, result.stderr
        assert pin_rects(parse(tmp_path / "block.lef"), "code_3") == [(2.0, 9.0, 2.2, 10.0)]
    else:
        assert result.returncode == 1
        assert "pin code_3" in result.stderr
        assert "no Metal2 (10/0) under it" in result.stderr
        assert not (tmp_path / "block.lef").exists()


def test_label_without_pin_shape_fails(tmp_path):
    def draw(layout, top):
        paint(layout, top, METAL2, 0, 0, 2000, 10000)
        label(layout, top, METAL2_TEXT, "enable", 1000, 9500)

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 1
    assert "pin enable" in result.stderr and "no pin shape (10/2)" in result.stderr


# metal 8 nm wide between grid lines, then 10 nm, which holds one 5 nm step
@pytest.mark.parametrize("right, expected", [(1009, None), (1011, (1.005, 9.0, 1.01, 10.0))])
def test_pin_narrower_than_the_grid_fails(tmp_path, right, expected):
    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 20000, 10000)
        pin(layout, top, METAL2, METAL2_PIN, METAL2_TEXT, "code_1", (1001, 9000, right, 10000))

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    result = run_lef(gds, tmp_path / "block.lef")
    if expected is None:
        assert result.returncode == 1
        assert "pin code_1" in result.stderr and "grid step" in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert pin_rects(parse(tmp_path / "block.lef"), "code_1") == [expected]


def test_off_grid_outline_grows_to_the_grid(tmp_path):
    def draw(layout, top):
        draw_two_pins()(layout, top)
        paint(layout, top, METAL1, 19000, 9000, 20003, 10001)

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    assert run_lef(gds, tmp_path / "block.lef").returncode == 0
    assert parse(tmp_path / "block.lef")["SIZE"] == ["20.005", "BY", "10.005"]


# vss labelled on two Metal2 pieces, joined or not by Metal3 through Via2
def draw_two_vss(joined, first_left):
    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 20000, 10000)
        boxes = [(1000, 5000, 2000, 10000), (8000, 5000, 9000, 10000)]
        if not first_left:
            boxes.reverse()
        for box in boxes:
            pin(layout, top, METAL2, METAL2_PIN, METAL2_TEXT, "vss", box)
        paint(layout, top, METAL3, 1000, 5000, 9000, 6000)
        paint(layout, top, VIA2, 1200, 5200, 1400, 5400)
        if joined:
            paint(layout, top, VIA2, 8200, 5200, 8400, 5400)
    return draw


@pytest.mark.parametrize("first_left", [True, False])
def test_two_labels_on_one_net_give_two_ports(tmp_path, first_left):
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_vss(True, first_left))
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 0, result.stderr
    lef = parse(tmp_path / "block.lef")
    assert pin_layers(lef, "vss") == ["Metal2", "Metal2"]
    assert sorted(pin_rects(lef, "vss")) == [(1.0, 5.0, 2.0, 10.0), (8.0, 5.0, 9.0, 10.0)]


@pytest.mark.parametrize("first_left", [True, False])
def test_two_labels_on_two_nets_fail(tmp_path, first_left):
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_vss(False, first_left))
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 1
    assert "pin vss: its labels at" in result.stderr and "are on different nets" in result.stderr
    assert "(1.5, 7.5)" in result.stderr and "(8.5, 7.5)" in result.stderr


@pytest.mark.parametrize("names", [("code_0", "code_1"), ("code_1", "code_0")])
def test_two_pins_on_one_net_fail(tmp_path, names):
    def draw(layout, top):
        paint(layout, top, METAL2, 0, 0, 2000, 10000)
        pin(layout, top, None, METAL2_PIN, METAL2_TEXT, names[0], (0, 0, 2000, 1000))
        pin(layout, top, None, METAL2_PIN, METAL2_TEXT, names[1], (0, 9000, 2000, 10000))

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 1
    assert "pins code_0 and code_1 are labelled on one net" in result.stderr


def test_unknown_port_fails(tmp_path):
    def draw(layout, top):
        pin(layout, top, METAL2, METAL2_PIN, METAL2_TEXT, "clock", (0, 0, 2000, 1000))

    gds = tmp_path / "block.gds"
    write_layout(gds, draw)
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 1
    assert "pin clock: not a port of the block" in result.stderr


def test_no_labels_fails(tmp_path):
    gds = tmp_path / "block.gds"
    write_layout(gds, lambda layout, top: paint(layout, top, METAL1, 0, 0, 2000, 1000))
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 1
    assert "top: no label on a routing metal" in result.stderr


def test_missing_gds_fails(tmp_path):
    result = run_lef(tmp_path / "absent.gds", tmp_path / "block.lef")
    assert result.returncode == 1
    assert "absent.gds: no such file" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "block.gds"
    gds.write_text("MACRO top\n")
    result = run_lef(gds, tmp_path / "block.lef")
    assert result.returncode == 1
    assert "block.gds: not a GDSII stream" in result.stderr


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_pins())
    result = run_lef(gds, tmp_path / "block.lef", "step_attenuator")
    assert result.returncode == 1
    assert "no cell step_attenuator" in result.stderr


def test_failure_keeps_the_old_abstract(tmp_path):
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_pins())
    out = tmp_path / "lef" / "block.lef"
    out.parent.mkdir()
    out.write_text("earlier abstract\n")
    assert run_lef(gds, out, "absent").returncode == 1
    assert out.read_text() == "earlier abstract\n"
    assert list(out.parent.iterdir()) == [out]

    assert run_lef(gds, out).returncode == 0
    assert list(out.parent.iterdir()) == [out]


def kit_tech():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def test_tech_lef_without_a_metal_fails(tmp_path):
    text = kit_tech().read_text().replace("LAYER Metal5\n", "LAYER Metal5x\n").replace("END Metal5\n", "END Metal5x\n")
    tech = tmp_path / "tech.lef"
    tech.write_text(text)
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_pins())
    result = run_lef(gds, tmp_path / "block.lef", "top", "--tech", tech)
    assert result.returncode == 1
    assert "no routing layer Metal5" in result.stderr


def test_tech_lef_without_grid_fails(tmp_path):
    text = kit_tech().read_text().replace("MANUFACTURINGGRID", "# MANUFACTURINGGRID")
    tech = tmp_path / "tech.lef"
    tech.write_text(text)
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_pins())
    result = run_lef(gds, tmp_path / "block.lef", "top", "--tech", tech)
    assert result.returncode == 1
    assert "no MANUFACTURINGGRID" in result.stderr


def test_missing_tech_lef_fails(tmp_path):
    gds = tmp_path / "block.gds"
    write_layout(gds, draw_two_pins())
    result = run_lef(gds, tmp_path / "block.lef", "top", "--tech", tmp_path / "absent.lef")
    assert result.returncode == 1
    assert "absent.lef: no such technology LEF" in result.stderr

    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_lef(gds, tmp_path / "block.lef", env=env)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr


# a pin that the keep-out leaves inside the outline with no metal to the edge
def test_pin_fenced_in_by_keepout_fails(tmp_path):
    def draw(layout, top):
        draw_two_pins()(layout, top)
        for spec in NOFILL:
            paint(layout, top, spec, 0, 0, 20000, 12000)

    gds = tmp_path / "block.gds"
    out = tmp_path / "block.lef"
    write_layout(gds, draw)
    result = run_lef(gds, out)
    assert result.returncode == 1
    assert "pin code_0" in result.stderr and "no router could reach it" in result.stderr
    assert not out.exists()


# vss labelled inside on a plane that reaches the bottom edge, nearer the bottom
# than the top, and the same nearer the top
@pytest.mark.parametrize("low", [True, False])
def test_inner_pin_gets_its_edge(tmp_path, low):
    def draw(layout, top):
        paint(layout, top, METAL1, 0, 0, 20000, 10000)
        paint(layout, top, METAL2, 2000, 9000, 2200, 10000)
        pin(layout, top, None, METAL2_PIN, METAL2_TEXT, "code_0", (2000, 9000, 2200, 10000))
        plane = (10000, 0, 20000, 6000) if low else (10000, 4000, 20000, 10000)
        paint(layout, top, TOPMETAL2, *plane)
        y = 3000 if low else 6000
        pin(layout, top, None, TOPMETAL2_PIN, TOPMETAL2_TEXT, "vss", (14000, y, 16000, y + 1000))

    gds = tmp_path / "block.gds"
    out = tmp_path / "block.lef"
    write_layout(gds, draw)
    result = run_lef(gds, out)
    assert result.returncode == 0, result.stderr
    y = 3.0 if low else 6.0
    edge = (14.0, 0.0, 16.0, 1.0) if low else (14.0, 9.0, 16.0, 10.0)
    assert pin_rects(parse(out), "vss") == [(14.0, y, 16.0, y + 1.0), edge]
