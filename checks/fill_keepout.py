"""Require the fill keep-out over a block's whole outline on every fillable layer."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from extblock import ExtblockError, read_layout  # noqa: E402
from keepout import GATPOLY, NOFILL, KeepoutError, find_cell, gatpoly_rules, outline  # noqa: E402


def gatpoly_cut(piece, marker, box, narrowest, dbu):
    """A bare piece of GatPoly's marker that is a cut between two of its pieces,
    narrower than any GatPoly filler, and that meets the outline's edge only
    where it crosses it."""
    region = db.Region(piece)
    half = round(narrowest / 2 / dbu)
    # a cut exactly as wide as the filler could still take one
    if not region.sized(-(half - 1)).is_empty():
        return False
    if marker.interacting(region).count() < 2:
        return False
    on_edge = (region.edges() & db.Region(box).edges()).length()
    return on_edge <= 2 * half * 2


def uncovered(layout, cell, narrowest):
    """Layers whose nofill marker leaves part of the outline bare, with the bare area in um2."""
    box = outline(layout, cell)
    bare = {}
    for name, spec in NOFILL.items():
        index = layout.find_layer(*spec)
        marker = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        left = db.Region(box) - marker
        if name == GATPOLY:
            left = db.Region([piece for piece in left.each_merged()
                              if not gatpoly_cut(piece, marker, box, narrowest, layout.dbu)])
        if not left.is_empty():
            bare[name] = left.area() * layout.dbu ** 2
    return box, bare


def main(argv):
    if len(argv) != 3:
        print("usage: fill_keepout.py BLOCK.gds CELL", file=sys.stderr)
        return 2
    path, name = argv[1], argv[2]
    try:
        _, narrowest = gatpoly_rules()
        layout = read_layout(path)
        box, bare = uncovered(layout, find_cell(layout, name, path), narrowest)
    except (ExtblockError, KeepoutError) as error:
        print(f"fill_keepout: {error}", file=sys.stderr)
        return 1
    except (OSError, RuntimeError) as error:
        print(f"fill_keepout: {path}: {error}", file=sys.stderr)
        return 1
    for layer, area in bare.items():
        spec = NOFILL[layer]
        print(f"fill_keepout: {path}: {layer}.nofill ({spec[0]}/{spec[1]}) leaves {area:.4f} um2 of "
              f"{name}'s outline bare", file=sys.stderr)
    if bare:
        return 1
    area = box.width() * box.height() * layout.dbu ** 2
    print(f"fill_keepout: {path}: every fillable layer's nofill covers {name}'s outline, {area:.0f} um2, "
          f"GatPoly's but for cuts narrower than its {narrowest} um filler")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
