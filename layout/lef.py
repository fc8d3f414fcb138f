"""Write the LEF abstract of a block from its built GDS."""

import os
import re
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extblock import ExtblockError, read_layout  # noqa: E402

# the kit's routing metals, bottom up, with the cut above each
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
CUTS = [19, 29, 49, 66, 125, 133]
DRAWING = 0
PIN = 2
TEXT = 25
EDGE_DEPTH_UM = 1.0

# port kinds, in the order of the block's subcircuit line
PORTS = [
    ("rf_in", "INOUT", "SIGNAL"),
    ("rf_out", "INOUT", "SIGNAL"),
    (r"code_(\d+)", "INPUT", "SIGNAL"),
    ("enable", "INPUT", "SIGNAL"),
    ("vdd", "INOUT", "POWER"),
    ("vss", "INOUT", "GROUND"),
]


class LefError(Exception):
    pass


def tech_lef_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LefError("PDK_ROOT is not set and no --tech LEF was given")
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")


def read_tech(path):
    """Database units per micron and the manufacturing grid as written."""
    if not os.path.isfile(path):
        raise LefError(f"{path}: no such technology LEF")
    units = grid = None
    routing = set()
    layer = None
    in_units = False
    with open(path) as stream:
        for line in stream:
            line = line.split("#", 1)[0].strip()
            if re.fullmatch(r"UNITS", line):
                in_units = True
            elif re.fullmatch(r"END\s+UNITS", line):
                in_units = False
            elif in_units and (match := re.fullmatch(r"DATABASE\s+MICRONS\s+(\d+)\s*;", line)):
                units = int(match.group(1))
            elif match := re.fullmatch(r"MANUFACTURINGGRID\s+([0-9.]+)\s*;", line):
                grid = match.group(1)
            elif match := re.fullmatch(r"LAYER\s+(\S+)", line):
                layer = match.group(1)
            elif layer and re.fullmatch(r"TYPE\s+ROUTING\s*;", line):
                routing.add(layer)
            elif layer and re.fullmatch(rf"END\s+{re.escape(layer)}", line):
                layer = None
    if units is None:
        raise LefError(f"{path}: no DATABASE MICRONS in its UNITS")
    if grid is None:
        raise LefError(f"{path}: no MANUFACTURINGGRID")
    missing = [name for name, _ in METALS if name not in routing]
    if missing:
        raise LefError(f"{path}: no routing layer {', '.join(missing)}")
    return units, grid


def port_kind(name):
    """Sort key, direction and use of a port."""
    for rank, (pattern, direction, use) in enumerate(PORTS):
        match = re.fullmatch(pattern, name)
        if match:
            number = int(match.group(1)) if match.groups() else 0
            return (rank, number), direction, use
    raise LefError(f"pin {name}: not a port of the block (no direction or use known)")


def merged(layout, cell, layer, datatype, flat=True):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index)) if flat else db.Region(cell.shapes(index))
    return region.merged()


def piece_at(region, point):
    """The merged polygon of region that holds point, inside or on its edge."""
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    for polygon in region.interacting(probe).each():
        if polygon.inside(point):
            return polygon
    return None


def labels(layout, cell):
    """Top cell texts on the routing metals: (name, metal index, point)."""
    found = []
    for metal, (_, layer) in enumerate(METALS):
        for datatype in (TEXT, PIN, DRAWING):
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, metal, shape.text_pos))
    return found


def inner_boxes(region, grid):
    """Rectangles inside region, each edge moved inward onto the grid."""
    boxes = []
    for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        points = list(piece.each_point_hull())
        bottom = min(point.y for point in points)
        top = max(point.y for point in points)
        left = max(min(point.x for point in points if point.y == y) for y in (bottom, top))
        right = min(max(point.x for point in points if point.y == y) for y in (bottom, top))
        box = db.Box(-((-left) // grid) * grid, -((-bottom) // grid) * grid,
                     (right // grid) * grid, (top // grid) * grid)
        if box.width() > 0 and box.height() > 0:
            boxes.append(box)
    return boxes


def outer_box(box, grid):
    return db.Box((box.left // grid) * grid, (box.bottom // grid) * grid,
                  -((-box.right) // grid) * grid, -((-box.top) // grid) * grid)


def edge_boxes(boxes, piece, outline, depth, grid, where):
    """A pin inside the outline is fenced in by the obstructions, so it also
    gets the strip of its own metal piece at the nearest edge, EDGE_DEPTH_UM
    deep, across the pin's width."""
    span = db.Box()
    for box in boxes:
        span += box
    # the outline is grown onto the grid, and the pin shrunk onto it
    if min(span.left - outline.left, outline.right - span.right,
           span.bottom - outline.bottom, outline.top - span.top) <= grid:
        return []
    sides = {
        span.bottom - outline.bottom: db.Box(span.left, outline.bottom, span.right, outline.bottom + depth),
        outline.top - span.top: db.Box(span.left, outline.top - depth, span.right, outline.top),
        span.left - outline.left: db.Box(outline.left, span.bottom, outline.left + depth, span.top),
        outline.right - span.right: db.Box(outline.right - depth, span.bottom, outline.right, span.top),
    }
    strip = sides[min(sides)]
    if not (db.Region(strip) - db.Region(piece)).is_empty():
        raise LefError(f"{where} lies inside the outline, and its metal does not reach the nearest edge "
                       f"across the pin's width, so no router could reach it")
    return [strip]


def connectivity(metals, cuts, dbu):
    """Flat metal and via connectivity, to tell nets apart."""
    extractor = db.LayoutToNetlist("block", dbu)
    for index, region in enumerate(metals):
        extractor.register(region, f"metal{index}")
        extractor.connect(region)
    for index, region in enumerate(cuts):
        extractor.register(region, f"cut{index}")
        extractor.connect(region)
        extractor.connect(metals[index], region)
        extractor.connect(region, metals[index + 1])
    extractor.extract_netlist()
    return extractor


def abstract(layout, cell, grid):
    """Outline and pins of the cell, in database units on the grid.

    A pin is the pin shape (datatype 2) under its label, cut down to the drawn
    metal piece under the same label and to whole rectangles on the grid."""
    metals = [merged(layout, cell, layer, DRAWING) for _, layer in METALS]
    pin_shapes = [merged(layout, cell, layer, PIN, flat=False) for _, layer in METALS]
    found = labels(layout, cell)
    if not found:
        raise LefError(f"{cell.name}: no label on a routing metal in the top cell")

    pins = {}
    for name, metal, point in found:
        port_kind(name)
        metal_name, layer = METALS[metal]
        where = f"pin {name}: its label at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) on {metal_name}"
        piece = piece_at(metals[metal], point)
        if piece is None:
            raise LefError(f"{where} has no {metal_name} ({layer}/{DRAWING}) under it")
        pin_shape = piece_at(pin_shapes[metal], point)
        if pin_shape is None:
            raise LefError(f"{where} sits on no pin shape ({layer}/{PIN})")
        boxes = inner_boxes(db.Region(piece) & db.Region(pin_shape), grid)
        if not boxes:
            raise LefError(f"{where}: its pin shape holds no {metal_name} a grid step wide")
        boxes += edge_boxes(boxes, piece, outer_box(cell.bbox(), grid), round(EDGE_DEPTH_UM / layout.dbu), grid, where)
        pins.setdefault(name, []).append((metal, point, boxes))

    extractor = connectivity(metals, [merged(layout, cell, layer, DRAWING) for layer in CUTS], layout.dbu)
    owner = {}
    for name in sorted(pins, key=lambda pin: port_kind(pin)[0]):
        ports = pins[name]
        first = None
        for metal, point, _ in ports:
            here = f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"
            net = extractor.probe_net(metals[metal], point)
            if net is None:
                raise LefError(f"pin {name}: no net found under its label at {here}")
            net = net.cluster_id
            if first is None:
                first = (net, here)
            elif net != first[0]:
                raise LefError(f"pin {name}: its labels at {first[1]} and {here} are on different nets")
            if owner.get(net, name) != name:
                raise LefError(f"pins {owner[net]} and {name} are labelled on one net")
            owner[net] = name

    return outer_box(cell.bbox(), grid), pins


def number(value, dbu, decimals):
    return f"{Decimal(value) * Decimal(str(dbu)):.{decimals}f}"


def write_lef(gds_path, cell_name, out_path, tech_path):
    units, grid_text = read_tech(tech_path)
    layout = read_layout(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise LefError(f"{gds_path}: cell {cell_name} draws nothing")

    grid = Decimal(grid_text) / Decimal(str(layout.dbu))
    if grid != grid.to_integral_value() or grid < 1 or Decimal(grid_text) * units % 1:
        raise LefError(f"{gds_path}: manufacturing grid {grid_text} um is no whole number of "
                       f"database units ({layout.dbu} um, {units} per um in LEF)")
    grid = int(grid)
    decimals = max(0, -Decimal(grid_text).normalize().as_tuple().exponent)

    outline, pins = abstract(layout, cell, grid)
    shift = db.Trans(-outline.left, -outline.bottom)

    def rect(box):
        box = box.transformed(shift)
        return " ".join(number(value, layout.dbu, decimals) for value in (box.left, box.bottom, box.right, box.top))

    lines = [
        f"# written by layout/lef.py from {gds_path}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {units} ;",
        "END UNITS",
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} {number(shift.disp.x, layout.dbu, decimals)} {number(shift.disp.y, layout.dbu, decimals)} ;",
        f"  SIZE {number(outline.width(), layout.dbu, decimals)} BY {number(outline.height(), layout.dbu, decimals)} ;",
        "  SYMMETRY X Y ;",
    ]
    taken = [db.Region() for _ in METALS]
    for name in sorted(pins, key=lambda pin: port_kind(pin)[0]):
        _, direction, use = port_kind(name)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal, _, boxes in pins[name]:
            lines += ["    PORT", f"      LAYER {METALS[metal][0]} ;"]
            lines += [f"        RECT {rect(box)} ;" for box in boxes]
            lines += ["    END"]
            for box in boxes:
                taken[metal].insert(box)
        lines += [f"  END {name}"]

    # Obstructions leave only the pin rectangles bare on every metal, so the
    # keep-out is covered too. signoff's lef check sees drawn metal only and
    # would not notice a bare keep-out.
    lines += ["  OBS"]
    for metal, (metal_name, _) in enumerate(METALS):
        rest = db.Region(outline) - taken[metal]
        lines += [f"    LAYER {metal_name} ;"]
        lines += [f"      RECT {rect(box)} ;" for box in inner_boxes(rest, grid)]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]

    folder = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(folder, exist_ok=True)
    handle, scratch = tempfile.mkstemp(suffix=".lef", dir=folder)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write("\n".join(lines))
        os.chmod(scratch, 0o644)
        os.replace(scratch, out_path)
    except BaseException:
        os.unlink(scratch)
        raise
    return outline, pins, layout.dbu


def main(argv):
    arguments = argv[1:]
    tech = None
    if len(arguments) == 5 and arguments[3] == "--tech":
        tech = arguments[4]
        arguments = arguments[:3]
    if len(arguments) != 3:
        print("usage: lef.py CELL.gds CELL OUT.lef [--tech TECH.lef]", file=sys.stderr)
        return 2
    gds_path, cell_name, out_path = arguments
    try:
        outline, pins, dbu = write_lef(gds_path, cell_name, out_path, tech or tech_lef_path())
    except (ExtblockError, LefError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    except (OSError, RuntimeError) as error:
        print(f"lef: {gds_path}: {error}", file=sys.stderr)
        return 1
    print(f"lef: {out_path}: {cell_name}, {outline.width() * dbu:.3f} by {outline.height() * dbu:.3f} um, "
          f"{len(pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
