"""Require a closed ring of substrate ties around every rppd array in a GDS."""

import os
import sys
from pathlib import Path

import klayout.db as db

# layers, reading, flattening and the rppd body rule of the layout build's EXTBlock step
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from extblock import ACTIV, PSD, ExtblockError, flat_region, rppd_bodies  # noqa: E402
from extblock import read_layout as read_gds  # noqa: E402

CONT = (6, 0)
NWELL = (31, 0)

# Bodies up to this far apart, chained, are one array, as long as a way between
# them stays clear of ties, so arrays on either side of a shared ring wall stay
# apart. Units of rppd_array are 0.18 um and 1.04 um apart.
ARRAY_SPACE_UM = 2.0

# Tie pieces up to this far apart are one piece. Act.b keeps any two Activ shapes
# 0.21 um apart, so a DRC-clean ring is judged exactly as drawn.
TIE_MERGE_UM = 0.2

# An open array's report names the ties within this distance only
RING_REACH_UM = 5.0


class CheckError(Exception):
    pass


def read_layout(path):
    try:
        return read_gds(path)
    except ExtblockError as error:
        raise CheckError(str(error)) from None


def top_cell(layout, path):
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: needs exactly one top cell, has {len(tops)} ({names})")
    return tops[0]


def substrate_ties(layout, cell):
    """p+ Activ outside NWell, in pieces holding a contact, merged within TIE_MERGE_UM."""
    p_active = (flat_region(layout, cell, ACTIV) & flat_region(layout, cell, PSD)) \
        - flat_region(layout, cell, NWELL)
    ties = p_active.merged().interacting(flat_region(layout, cell, CONT))
    bridge = round(TIE_MERGE_UM / layout.dbu / 2)
    return ties.sized(bridge).sized(-bridge).merged()


def rppd_arrays(bodies, ties, dbu):
    """Bodies grouped into arrays, ordered from the lower left."""
    grow = round(ARRAY_SPACE_UM / dbu / 2)
    reach = ((bodies.sized(grow) - ties) + bodies).merged()
    arrays = [bodies.interacting(db.Region(area)) for area in reach.each()]
    arrays = [array for array in arrays if not array.is_empty()]
    return sorted(arrays, key=lambda array: (array.bbox().left, array.bbox().bottom))


def um_box(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def um_edge(edge, dbu):
    edge = edge.to_dtype(dbu)
    x0, x1 = sorted((edge.p1.x, edge.p2.x))
    y0, y1 = sorted((edge.p1.y, edge.p2.y))
    if x0 == x1:
        return f"x {x0:.3f}, y {y0:.3f} to {y1:.3f} um"
    return f"y {y0:.3f}, x {x0:.3f} to {x1:.3f} um"


def enclosing_hole(array, holes):
    """The hole of the tie region that holds every body of the array, if any."""
    for hole in holes.interacting(array).each():
        if (array - db.Region(hole)).is_empty():
            return hole
    return None


def openings(array, ties, dbu):
    """Where the space around an open array leaves the box of its nearby ties."""
    reach = round(RING_REACH_UM / dbu)
    near = ties.interacting(array.sized(reach))
    if near.is_empty():
        return f"no substrate tie within {RING_REACH_UM:g} um"

    # Clipped to that box, the space holding the array reaches the box's edge
    # only through the openings of the ring.
    frame = db.Region(array.bbox() + near.bbox())
    space = (frame - ties).interacting(array)
    mouths = (space.edges() & frame.edges()).merged()
    if mouths.is_empty():
        return "no hole of the tie region holds it"
    return "ring open at " + "; ".join(um_edge(edge, dbu) for edge in mouths.each())


def check(path):
    """Print a line per array of one GDS. Returns True when every array passes."""
    layout = read_layout(path)
    cell = top_cell(layout, path)
    dbu = layout.dbu

    bodies = rppd_bodies(layout, cell)
    if bodies.is_empty():
        print(f"{cell.name}: FAIL, no rppd body in {path}, so no array to check")
        return False

    ties = substrate_ties(layout, cell)
    holes = ties.holes()
    passed = True
    for array in rppd_arrays(bodies, ties, dbu):
        hole = enclosing_hole(array, holes)
        if hole is not None:
            verdict = f"pass, in the hole {um_box(hole.bbox(), dbu)} of a tie ring"
        else:
            verdict = "FAIL, " + openings(array, ties, dbu)
            passed = False
        count = array.count()
        print(f"{cell.name}: array {um_box(array.bbox(), dbu)} um, "
              f"{count} {'body' if count == 1 else 'bodies'}: {verdict}")
    return passed


def main(argv):
    if len(argv) < 2:
        print("usage: substrate_ties.py GDS [GDS ...]", file=sys.stderr)
        return 2
    passed = True
    for path in argv[1:]:
        try:
            passed = check(path) and passed
        except CheckError as error:
            print(f"substrate_ties: FAIL, {error}", file=sys.stderr)
            passed = False
        except (OSError, RuntimeError) as error:
            print(f"substrate_ties: FAIL, {path}: {error}", file=sys.stderr)
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
