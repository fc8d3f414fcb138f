"""Draw the fill keep-out of a block: every fillable layer's nofill marker over its outline."""

import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from extblock import ExtblockError, read_layout, write_in_place  # noqa: E402

# the kit's fillable layers, each with its nofill datatype
NOFILL = {
    "Activ": (1, 23), "GatPoly": (5, 23), "Metal1": (8, 23), "Metal2": (10, 23),
    "Metal3": (30, 23), "Metal4": (50, 23), "Metal5": (67, 23), "TopMetal1": (126, 23),
    "TopMetal2": (134, 23),
}
NOFILL_DATATYPE = 23
GATPOLY = "GatPoly"
RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class KeepoutError(Exception):
    pass


def gatpoly_rules():
    """The kit's largest GatPoly:nofill piece (GFil.i) and narrowest GatPoly filler (GFil.b), um."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KeepoutError("PDK_ROOT is not set")
    path = Path(root) / RULES
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        largest, narrowest = float(rules["GFil_i"]), float(rules["GFil_b"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KeepoutError(f"{path}: no GFil_i and GFil_b ({error})") from None
    if not (largest > 0 and narrowest > 0):
        raise KeepoutError(f"{path}: GFil_i {largest} and GFil_b {narrowest} are not positive")
    return largest, narrowest


def outline(layout, cell):
    """Bounding box of the cell's drawn shapes, nofill markers left out."""
    box = db.Box()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != NOFILL_DATATYPE:
            box += cell.bbox_per_layer(index)
    if box.empty():
        raise KeepoutError(f"{cell.name} draws nothing")
    return box


def find_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise KeepoutError(f"{path}: no cell {name}")
    return cell


def gap_dbu(layout, narrowest):
    """Half the narrowest GatPoly filler, on the 5 nm grid."""
    grid = round(0.005 / layout.dbu)
    return max(grid, math.floor(narrowest / 2 / layout.dbu / grid) * grid)


def tiles(layout, box, largest, narrowest):
    """GFil.i refuses a GatPoly:nofill piece over GFil.i across, so GatPoly's
    marker is cut into pieces under it, with gaps narrower than any GatPoly
    filler, so that no fill can land in them."""
    grid = round(0.005 / layout.dbu)
    gap = gap_dbu(layout, narrowest)
    most = math.floor(largest / layout.dbu / grid) * grid

    def cuts(start, stop):
        count = math.ceil((stop - start + gap) / (most + gap))
        size = (stop - start - (count - 1) * gap) / count
        edges = [start + round(index * (size + gap) / grid) * grid for index in range(count)]
        return [(low, (edges[index + 1] - gap) if index + 1 < count else stop) for index, low in enumerate(edges)]

    return [db.Box(left, bottom, right, top)
            for left, right in cuts(box.left, box.right) for bottom, top in cuts(box.bottom, box.top)]


def draw(layout, cell, rules):
    """The markers over the outline, GatPoly's in pieces. Returns the outline."""
    box = outline(layout, cell)
    for name, spec in NOFILL.items():
        index = layout.layer(*spec)
        shapes = cell.shapes(index)
        if name == GATPOLY:
            shapes.clear()
            for piece in tiles(layout, box, *rules):
                shapes.insert(piece)
        elif not (db.Region(box) - db.Region(cell.begin_shapes_rec(index))).is_empty():
            shapes.insert(box)
    return box


def main(argv):
    if len(argv) != 3:
        print("usage: keepout.py CELL.gds CELL", file=sys.stderr)
        return 2
    path, name = argv[1], argv[2]
    try:
        rules = gatpoly_rules()
        layout = read_layout(path)
        cell = find_cell(layout, name, path)
        box = draw(layout, cell, rules)
        write_in_place(layout, path)
    except (ExtblockError, KeepoutError) as error:
        print(f"keepout: {error}", file=sys.stderr)
        return 1
    except (OSError, RuntimeError) as error:
        print(f"keepout: {path}: {error}", file=sys.stderr)
        return 1
    area = box.width() * box.height() * layout.dbu ** 2
    print(f"keepout: {path}: nofill on {len(NOFILL)} layers over {name}'s outline, "
          f"{box.width() * layout.dbu:.3f} by {box.height() * layout.dbu:.3f} um, {area:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
