"""Add EXTBlock (111/0) over every rppd body in a GDS written by Magic.

A body is found as the kit's rule decks find it: GatPoly or PolyRes under pSD
and SalBlock, outside nSD and nSD:block, and touching no Activ. EXTBlock covers
the whole resistor poly, heads included, by 0.18 um (Rppd.d), and pieces closer
than 0.31 um are merged (EXTB.b).
"""

import os
import sys
import tempfile

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

ENCLOSURE_UM = 0.18
SPACE_UM = 0.31

GDS_HEADER = b"\x00\x06\x00\x02"


class ExtblockError(Exception):
    pass


def read_layout(path):
    if not os.path.isfile(path):
        raise ExtblockError(f"{path}: no such file")
    with open(path, "rb") as stream:
        header = stream.read(4)
    if header != GDS_HEADER:
        raise ExtblockError(f"{path}: not a GDSII stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ExtblockError(f"{path}: unreadable GDS ({error})") from None
    return layout


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def resistor_poly(layout, cell):
    return flat_region(layout, cell, GATPOLY) + flat_region(layout, cell, POLYRES)


def rppd_bodies(layout, cell):
    """Salicide-blocked rppd poly seen from this cell, flattened and merged."""
    poly = resistor_poly(layout, cell)
    body = (poly & flat_region(layout, cell, PSD)) & flat_region(layout, cell, SALBLOCK)
    body -= flat_region(layout, cell, NSD) + flat_region(layout, cell, NSD_BLOCK)
    return body.merged().not_interacting(flat_region(layout, cell, ACTIV))


def required_extblock(layout, cell):
    """EXTBlock that the rppd bodies seen from this cell need, flattened."""
    body = rppd_bodies(layout, cell)
    if body.is_empty():
        return db.Region()
    poly = resistor_poly(layout, cell)

    enclosure = round(ENCLOSURE_UM / layout.dbu)
    bridge = round(SPACE_UM / layout.dbu / 2)
    resistor = poly.merged().interacting(body)
    return resistor.sized(enclosure).sized(bridge).sized(-bridge).merged()


def add_extblock(layout):
    """Add the missing EXTBlock cell by cell, leaves first. Returns the cells changed."""
    target = layout.layer(*EXTBLOCK)
    changed = []
    for index in layout.each_cell_bottom_up():
        cell = layout.cell(index)
        missing = required_extblock(layout, cell) - db.Region(cell.begin_shapes_rec(target))
        if missing.is_empty():
            continue
        cell.shapes(target).insert(missing)
        changed.append(cell.name)
    return changed


def write_in_place(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    folder = os.path.dirname(os.path.abspath(path))
    handle, scratch = tempfile.mkstemp(suffix=".gds", dir=folder)
    os.close(handle)
    try:
        os.chmod(scratch, os.stat(path).st_mode & 0o777)
        layout.write(scratch, options)
        os.replace(scratch, path)
    except Exception:
        os.unlink(scratch)
        raise


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py CELL.gds", file=sys.stderr)
        return 2
    path = argv[1]
    try:
        layout = read_layout(path)
        changed = add_extblock(layout)
        if changed:
            write_in_place(layout, path)
    except ExtblockError as error:
        print(f"extblock: {error}", file=sys.stderr)
        return 1
    except (OSError, RuntimeError) as error:
        print(f"extblock: {path}: {error}", file=sys.stderr)
        return 1
    if changed:
        print(f"extblock: {path}: 111/0 added in {', '.join(changed)}")
    else:
        print(f"extblock: {path}: no rppd body without EXTBlock, left as it is")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
