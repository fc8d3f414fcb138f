"""The tool's settling, compression and supply current beside the benches on the schematic."""

import csv
import math
import sys
from pathlib import Path

CORNERS = ("typical", "slow_hot", "fast_cold")

# tool figure, signoff row, unit
FIGURES = (("settling_ns", "settling", "ns"),
           ("input_p1db_dbm", "input_p1db", "dBm"),
           ("decoder_current_ua", "decoder_current", "uA"))

# the settling prediction is held within 30% of the bench; the others are shown
SETTLING_TOLERANCE = 0.3


class BadData(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BadData(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise BadData(f"{where}: {text} is not finite")
    return value


def read_tool(path):
    """`gomatt predict-block`: corner, figure, value, a row each."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BadData(f"{path} is missing")
    if not lines or lines[0].split("\t") != ["corner", "figure", "value"]:
        raise BadData(f"{path}: no header corner figure value")
    table = {}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 3:
            raise BadData(f"{path}: line {line_number} has {len(fields)} fields, not 3")
        corner, figure, text = fields
        if (corner, figure) in table:
            raise BadData(f"{path}: {figure} at {corner} is given twice")
        table[(corner, figure)] = number(text, f"{path} line {line_number}")
    for corner in CORNERS:
        for figure, _, _ in FIGURES:
            if (corner, figure) not in table:
                raise BadData(f"{path}: no {figure} at {corner}")
    return table


def read_bench(path):
    """signoff sim's values.csv: row, where, value, unit, netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BadData(f"{path} is missing")
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise BadData(f"{path}: no header row,where,value,unit,netlist")
    table = {}
    for line_number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 5:
            raise BadData(f"{path}: line {line_number} has {len(fields)} fields, not 5")
        row, where, text, unit, netlist = fields
        if netlist != "schematic":
            raise BadData(f"{path}: line {line_number} is on the {netlist} netlist, not the schematic")
        if (row, where) in table:
            raise BadData(f"{path}: {row} at {where} is given twice")
        table[(row, where)] = (number(text, f"{path} line {line_number}"), unit)
    for corner in CORNERS:
        for _, row, unit in FIGURES:
            if (row, corner) not in table:
                raise BadData(f"{path}: no {row} at {corner}")
            if table[(row, corner)][1] != unit:
                raise BadData(f"{path}: {row} at {corner} is in {table[(row, corner)][1]}, not {unit}")
    return table


def compare(tool, bench):
    """A row per figure and corner, and the settling misses among them."""
    rows = []
    for figure, row, unit in FIGURES:
        for corner in CORNERS:
            predicted, measured = tool[(corner, figure)], bench[(row, corner)][0]
            entry = {"figure": row, "corner": corner, "unit": unit, "tool": predicted, "bench": measured}
            if figure == "settling_ns":
                if measured <= 0:
                    raise BadData(f"settling at {corner} is {measured} ns on the bench")
                entry["difference"] = f"{(predicted - measured) / measured:+.0%}"
                entry["held"] = "30%"
                entry["miss"] = abs(predicted - measured) > SETTLING_TOLERANCE * measured
            elif figure == "input_p1db_dbm":
                entry["difference"] = f"{predicted - measured:+.2f} dB"
                entry["held"] = "shown"
                entry["miss"] = False
            else:
                entry["difference"] = f"x{predicted / measured:.3g}" if measured > 0 else "bench 0"
                entry["held"] = "shown"
                entry["miss"] = False
            rows.append(entry)
    return rows, [entry for entry in rows if entry["miss"]]


def report(rows, misses, run):
    lines = ["## Settling, compression and supply current against the schematic", "",
             f"The tool's prediction at each corner beside the benches on the schematic netlist ({run}). "
             f"Settling is held within 30% of the settle bench. The compression and supply current "
             f"predictions are simple models and are shown, not held.", "",
             "| Figure | Corner | Tool | Schematic | Difference | Held to |",
             "| --- | --- | --- | --- | --- | --- |"]
    formats = {"ns": "{:.1f}", "dBm": "{:.2f}", "uA": "{:.4f}"}
    for entry in rows:
        shown = formats[entry["unit"]]
        lines.append(f"| {entry['figure'].replace('_', ' ')} | {entry['corner']} | "
                     f"{shown.format(entry['tool'])} {entry['unit']} | {shown.format(entry['bench'])} {entry['unit']} | "
                     f"{entry['difference']} | {entry['held']} |")
    lines.append("")
    if misses:
        lines.append(f"{len(misses)} settling predictions miss the 30% limit:")
        lines.append("")
        for entry in misses:
            lines.append(f"- {entry['corner']}: tool {entry['tool']:.1f} ns, bench {entry['bench']:.1f} ns")
    else:
        lines.append("Every settling prediction is within 30% of the bench.")
    lines.append("")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 4:
        print("usage: block_prediction.py PREDICTION VALUES_CSV RUN_NAME REPORT", file=sys.stderr)
        return 2
    prediction, values, run, out = arguments
    try:
        rows, misses = compare(read_tool(prediction), read_bench(values))
    except BadData as error:
        print(f"block_prediction: {error}", file=sys.stderr)
        return 1
    partial = Path(out + ".partial")
    partial.parent.mkdir(parents=True, exist_ok=True)
    partial.write_text(report(rows, misses, run))
    partial.replace(out)
    for entry in misses:
        print(f"block_prediction: settling at {entry['corner']}: tool {entry['tool']:.2f} ns, "
              f"bench {entry['bench']:.2f} ns, outside 30%", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
