"""Draws the port_inductor cell from the drawing file that tool/gomatt port-inductor writes.

usage: port_inductor.py DRAWING OUT.gds
"""
import os
import sys

import klayout.db as db

LAYERS = {
    "TopMetal2": (134, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "IND": (27, 0),
    "PWell.block": (46, 21), "Activ.nofill": (1, 23), "GatPoly.nofill": (5, 23),
    "Metal1.nofill": (8, 23), "Metal2.nofill": (10, 23), "Metal3.nofill": (30, 23),
    "Metal4.nofill": (50, 23), "Metal5.nofill": (67, 23), "TopMetal1.nofill": (126, 23),
    "TopMetal2.nofill": (134, 23), "Activ.drawing": (1, 0), "pSD.drawing": (14, 0),
    "Cont.drawing": (6, 0), "Metal1.drawing": (8, 0),
    "TEXT.drawing": (63, 0), "IND.text": (27, 25), "TopMetal2.text": (134, 25), "Metal1.text": (8, 25),
}
# a pin is drawn on the metal's pin layer, and on IND's for the spiral's leads
PINS = {"TopMetal2": [(134, 2), (27, 2)], "Metal1": [(8, 2)]}


def fail(message):
    sys.exit(f"port_inductor: {message}")


def number(text, line_number):
    try:
        return float(text)
    except ValueError:
        fail(f"line {line_number}: '{text}' is not a number")


def draw(drawing, out):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("port_inductor")

    def shapes(layer):
        return cell.shapes(layout.layer(*layer))

    try:
        with open(drawing) as source:
            lines = source.read().splitlines()
    except OSError as error:
        fail(f"{drawing} cannot be read ({error.strerror})")
    if not lines or not lines[0].startswith("# port_inductor drawing"):
        fail(f"{drawing} is not a port_inductor drawing file")
    counts = {"polygon": 0, "pin": 0, "text": 0}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind == "polygon":
            if len(fields) < 8 or len(fields) % 2 != 0 or fields[1] not in LAYERS:
                fail(f"line {line_number}: bad polygon")
            values = [number(field, line_number) for field in fields[2:]]
            points = [db.DPoint(values[i], values[i + 1]) for i in range(0, len(values), 2)]
            shapes(LAYERS[fields[1]]).insert(db.DPolygon(points))
        elif kind == "pin":
            if len(fields) != 7 or fields[1] not in PINS:
                fail(f"line {line_number}: bad pin")
            x0, y0, x1, y1 = (number(field, line_number) for field in fields[3:])
            for layer in PINS[fields[1]]:
                shapes(layer).insert(db.DBox(x0, y0, x1, y1))
        elif kind == "text":
            if len(fields) != 5 or fields[1] not in LAYERS:
                fail(f"line {line_number}: bad text")
            x, y = (number(field, line_number) for field in fields[3:])
            shapes(LAYERS[fields[1]]).insert(db.DText(fields[2], db.DTrans(x, y)))
        else:
            fail(f"line {line_number}: unknown entry '{kind}'")
        counts[kind] += 1
    if not counts["polygon"] or not counts["pin"]:
        fail(f"{drawing} holds no polygon or no pin")

    partial = out + ".partial"
    layout.write(partial, db.SaveLayoutOptions())
    os.replace(partial, out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: port_inductor.py DRAWING OUT.gds")
    draw(sys.argv[1], sys.argv[2])
