"""Strict reading of ngspice wrdata files written with wr_vecnames and wr_singlescale."""

import math
from pathlib import Path


class BadData(Exception):
    pass


def read_columns(path, header):
    """Rows of numbers under exactly the given header."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BadData(f"{path} is missing")
    except (OSError, UnicodeDecodeError) as error:
        raise BadData(f"{path} cannot be read ({error})")

    lines = text.rstrip().split("\n")
    if lines[0].split() != list(header):
        raise BadData(f"{path}: line 1 is not the header {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BadData(f"{path}: line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BadData(f"{path}: line {number} holds a field that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise BadData(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    return rows
