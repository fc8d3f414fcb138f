"""Small GDS cases drawn at test time, with the kit's layer numbers written out
here rather than taken from the code under test."""

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


def write_layout(path, draw):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    draw(layout, top)
    layout.write(str(path))


def paint(layout, cell, spec, *box):
    cell.shapes(layout.layer(*spec)).insert(db.Box(*box))
