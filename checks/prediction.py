"""The sizing tool's typical prediction held to the sparam bench on the schematic."""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from sparam_figures import CODES, BadData, code_file, nominal_db, read_sweep  # noqa: E402

# tool tags and their points in the bench's 41-point sweep
TAGS = {"0g5": (0.5e9, 0), "1g5": (1.5e9, 20), "2g5": (2.5e9, 40)}
LIMITS = {"insertion_loss": 0.1, "input_return_loss": 0.5, "output_return_loss": 0.5,
          "state_error": 0.1, "phase_spread": 2.0}
COLUMNS = ("tag", "code", "loss_db", "phase_deg", "return_in_db", "return_out_db")


def read_prediction(path):
    """The table of `gomatt predict`: one row a tag and code."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BadData(f"{path} is missing")
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0].split("\t") != list(COLUMNS):
        raise BadData(f"{path}: no header {' '.join(COLUMNS)}")
    table = {}
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(COLUMNS):
            raise BadData(f"{path}: row {number} has {len(fields)} fields, not {len(COLUMNS)}")
        tag, code = fields[0], fields[1]
        if tag not in TAGS or not code.isdigit() or int(code) not in CODES:
            raise BadData(f"{path}: row {number} names tag {tag} and code {code}")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise BadData(f"{path}: row {number} holds a field that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise BadData(f"{path}: row {number} holds a value that is not finite")
        if (tag, int(code)) in table:
            raise BadData(f"{path}: tag {tag} code {code} is given twice")
        table[(tag, int(code))] = dict(zip(COLUMNS[2:], values))
    missing = [(tag, code) for tag in TAGS for code in CODES if (tag, code) not in table]
    if missing:
        raise BadData(f"{path}: no row for tag {missing[0][0]} code {missing[0][1]}")
    return table


def spread(phases):
    relative = [phase - phases[0] for phase in phases]
    relative = [value - 360 * round(value / 360) for value in relative]
    return max(relative) - min(relative)


def tool_figures(table, tag):
    rows = [table[(tag, code)] for code in CODES]
    return {
        "insertion_loss": rows[0]["loss_db"],
        "input_return_loss": min(row["return_in_db"] for row in rows),
        "output_return_loss": min(row["return_out_db"] for row in rows),
        "state_error": {code: rows[code]["loss_db"] - rows[0]["loss_db"] - nominal_db(code)
                        for code in CODES if code},
        "phase_spread": spread([row["phase_deg"] for row in rows]),
    }


def bench_figures(codes, tag):
    hz, point = TAGS[tag]
    if not math.isclose(codes[0].frequency[point], hz, rel_tol=1e-6):
        raise BadData(f"{codes[0].path}: point {point} is {codes[0].frequency[point]:g} Hz, not {hz:g} Hz")

    def loss(sweep, name):
        value = sweep[name][point]
        if value == 0:
            raise BadData(f"{sweep.path}: {name} is zero at {hz:g} Hz")
        return -20 * math.log10(abs(value))

    reference = loss(codes[0], "S_2_1")
    return {
        "insertion_loss": reference,
        "input_return_loss": min(loss(sweep, "S_1_1") for sweep in codes),
        "output_return_loss": min(loss(sweep, "S_2_2") for sweep in codes),
        "state_error": {code: loss(codes[code], "S_2_1") - reference - nominal_db(code)
                        for code in CODES if code},
        "phase_spread": spread([math.degrees(cmath.phase(sweep["S_2_1"][point])) for sweep in codes]),
    }


def compare(table, codes):
    """Rows {figure, tag, tool, bench, difference, limit} and the misses among them."""
    rows = []
    for tag in TAGS:
        tool = tool_figures(table, tag)
        bench = bench_figures(codes, tag)
        for figure in ("insertion_loss", "input_return_loss", "output_return_loss", "phase_spread"):
            rows.append({"figure": figure, "tag": tag, "code": None, "tool": tool[figure],
                         "bench": bench[figure], "limit": LIMITS[figure]})
        for code in tool["state_error"]:
            rows.append({"figure": "state_error", "tag": tag, "code": code, "tool": tool["state_error"][code],
                         "bench": bench["state_error"][code], "limit": LIMITS["state_error"]})
    for row in rows:
        row["difference"] = row["bench"] - row["tool"]
    misses = [row for row in rows if abs(row["difference"]) > row["limit"]]
    return rows, misses


def worst(rows, figure):
    """The row of a figure whose difference is greatest in size, the first on a tie."""
    chosen = None
    for row in rows:
        if row["figure"] == figure and (chosen is None or abs(row["difference"]) > abs(chosen["difference"])):
            chosen = row
    if chosen is None:
        raise BadData(f"no row of {figure}")
    return chosen


def report(rows, misses, run):
    lines = ["## Prediction against the schematic", "",
             f"The tool's typical prediction, with every layout factor at 1 and no extraction allowance, "
             f"beside the sparam bench on the schematic netlist at typical ({run}), at 0.5, 1.5 and 2.5 GHz. "
             f"Each figure is its worst over the three frequencies, and the state error of every code is held "
             f"on its own.", "",
             "| Figure | Tool | Schematic | Worst difference | At | Limit |",
             "| --- | --- | --- | --- | --- | --- |"]
    units = {"phase_spread": "deg"}
    for figure in LIMITS:
        picked = [row for row in rows if row["figure"] == figure]
        pick = max if figure in ("insertion_loss", "state_error", "phase_spread") else min
        tool = pick(abs(row["tool"]) if figure == "state_error" else row["tool"] for row in picked)
        bench = pick(abs(row["bench"]) if figure == "state_error" else row["bench"] for row in picked)
        far = worst(rows, figure)
        where = far["tag"].replace("g", ".") + " GHz" + (f", code {far['code']}" if far["code"] is not None else "")
        unit = units.get(figure, "dB")
        lines.append(f"| {figure.replace('_', ' ')} | {tool:.3f} {unit} | {bench:.3f} {unit} | "
                     f"{far['difference']:+.3f} {unit} | {where} | {far['limit']} {unit} |")
    lines.append("")
    if misses:
        lines.append(f"{len(misses)} held figures miss their limit:")
        lines.append("")
        for row in misses:
            code = f" code {row['code']}" if row["code"] is not None else ""
            lines.append(f"- {row['figure'].replace('_', ' ')}{code} at {row['tag'].replace('g', '.')} GHz: "
                         f"tool {row['tool']:.3f}, schematic {row['bench']:.3f}, "
                         f"difference {row['difference']:+.3f} against {row['limit']}")
    else:
        lines.append("Every held figure is within its limit.")
    lines.append("")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 4:
        print("usage: prediction.py PREDICTION RUN_FOLDER RUN_NAME REPORT", file=sys.stderr)
        return 2
    prediction, folder, run, out = arguments
    try:
        table = read_prediction(prediction)
        codes = [read_sweep(Path(folder) / code_file(code)) for code in CODES]
        rows, misses = compare(table, codes)
    except BadData as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    text = report(rows, misses, run)
    partial = Path(out + ".partial")
    partial.parent.mkdir(parents=True, exist_ok=True)
    partial.write_text(text)
    partial.replace(out)
    for row in misses:
        print(f"prediction: {row['figure']} {row['tag']} code {row['code']}: tool {row['tool']:.4f}, "
              f"schematic {row['bench']:.4f}, outside {row['limit']}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
