"""The sizing tool's typical prediction held to the sparam bench, on the schematic or the extracted block."""

import argparse
import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from sparam_figures import BITS_DB, CODES, BadData, code_file, nominal_db, read_sweep  # noqa: E402

# tool tags and their points in the bench's 41-point sweep
TAGS = {"0g5": (0.5e9, 0), "1g5": (1.5e9, 20), "2g5": (2.5e9, 40)}
LIMITS = {"insertion_loss": 0.1, "input_return_loss": 0.5, "output_return_loss": 0.5,
          "state_error": 0.1, "phase_spread": 2.0}
EXTRACTED_LIMITS = {"insertion_loss": 0.15, "input_return_loss": 1.0, "output_return_loss": 1.0,
                    "state_error": 0.2, "phase_spread": 2.0}
COLUMNS = ("tag", "code", "loss_db", "phase_deg", "return_in_db", "return_out_db")
STAGE_COLUMNS = ("tag", "bit", "extracted_db", "tool_db")

# wording of each comparison
BASES = {
    "schematic": {
        "title": "Prediction against the schematic",
        "intro": "The tool's typical prediction, with every layout factor at 1 and no extraction allowance, "
                 "beside the sparam bench on the schematic netlist at typical ({run}), at 0.5, 1.5 and 2.5 GHz.",
        "bench": "schematic",
        "digits": 3,
    },
    "extracted": {
        "title": "Prediction against the extracted block",
        "intro": "The tool's typical prediction of the drawn block, with the design's layout factors, stage and "
                 "pad wiring, extraction allowance and vss return, beside the sparam bench on the block extracted "
                 "with parasitics \"rc\" at typical ({run}), at 0.5, 1.5 and 2.5 GHz. Two builds of the same "
                 "layout gave extracted netlists whose S parameters differ by up to 1e-5, so the figures of the "
                 "extracted block are given to 0.01 dB and 0.01 degree.",
        "bench": "extracted",
        "digits": 2,
    },
}


def tagged_rows(path, columns, key, keys):
    """Rows of a tab table of a tag, a whole-number key and finite numbers, with a header of the given columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BadData(f"{path} is missing")
    rows = [line for line in lines if line and not line.startswith("#")]
    if not rows or rows[0].split("\t") != list(columns):
        raise BadData(f"{path}: no header {' '.join(columns)}")
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split("\t")
        if len(fields) != len(columns):
            raise BadData(f"{path}: row {number} has {len(fields)} fields, not {len(columns)}")
        tag, name = fields[0], fields[1]
        if tag not in TAGS or not name.isdigit() or int(name) not in keys:
            raise BadData(f"{path}: row {number} names tag {tag} and {key} {name}")
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise BadData(f"{path}: row {number} holds a field that is not a number")
        if not all(math.isfinite(value) for value in values):
            raise BadData(f"{path}: row {number} holds a value that is not finite")
        yield number, tag, int(name), values


def read_prediction(path):
    """The table of `gomatt predict`: one row a tag and code."""
    table = {}
    for number, tag, code, values in tagged_rows(path, COLUMNS, "code", CODES):
        if (tag, code) in table:
            raise BadData(f"{path}: tag {tag} code {code} is given twice")
        table[(tag, code)] = dict(zip(COLUMNS[2:], values))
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


def compare(table, codes, limits=LIMITS):
    """Rows {figure, tag, tool, bench, difference, limit} and the misses among them."""
    rows = []
    for tag in TAGS:
        tool = tool_figures(table, tag)
        bench = bench_figures(codes, tag)
        for figure in ("insertion_loss", "input_return_loss", "output_return_loss", "phase_spread"):
            rows.append({"figure": figure, "tag": tag, "code": None, "tool": tool[figure],
                         "bench": bench[figure], "limit": limits[figure]})
        for code in tool["state_error"]:
            rows.append({"figure": "state_error", "tag": tag, "code": code, "tool": tool["state_error"][code],
                         "bench": bench["state_error"][code], "limit": limits["state_error"]})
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


def report(rows, misses, run, basis="schematic", title=None, header=None):
    words = BASES[basis]
    lines = [f"<!-- {header} -->"] if header else []
    lines += [f"## {title or words['title']}", "",
              words["intro"].format(run=run) + " Each figure is its worst over the three frequencies, and the "
              "state error of every code is held on its own.", "",
              f"| Figure | Tool | {words['bench'].capitalize()} | Worst difference | At | Limit |",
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
        digits = words["digits"]
        lines.append(f"| {figure.replace('_', ' ')} | {tool:.{digits}f} {unit} | {bench:.{digits}f} {unit} | "
                     f"{far['difference']:+.{digits}f} {unit} | {where} | {far['limit']} {unit} |")
    lines.append("")
    if misses:
        lines.append(f"{len(misses)} held figures miss their limit:")
        lines.append("")
        for row in misses:
            code = f" code {row['code']}" if row["code"] is not None else ""
            lines.append(f"- {row['figure'].replace('_', ' ')}{code} at {row['tag'].replace('g', '.')} GHz: "
                         f"tool {row['tool']:.{words['digits']}f}, {words['bench']} {row['bench']:.{words['digits']}f}, "
                         f"difference {row['difference']:+.{words['digits']}f} against {row['limit']}")
    else:
        lines.append("Every held figure is within its limit.")
    lines.append("")
    return "\n".join(lines)


def read_stage_losses(path):
    """The table of checks/stage_losses.tcl: each stage's bypass loss, extracted and in the tool, at each tag."""
    losses = {tag: {} for tag in TAGS}
    for number, tag, bit, values in tagged_rows(path, STAGE_COLUMNS, "bit", BITS_DB):
        if bit in losses[tag]:
            raise BadData(f"{path}: tag {tag} bit {bit} is given twice")
        losses[tag][bit] = values
    for tag in TAGS:
        for bit in BITS_DB:
            if bit not in losses[tag]:
                raise BadData(f"{path}: no row for tag {tag} bit {bit}")
    return losses


def top_share(losses, table, codes):
    """The block's code-0 loss less the sum of its stages' bypass losses, extracted and in the tool, at each tag."""
    rows = []
    for tag in TAGS:
        block = bench_figures(codes, tag)["insertion_loss"]
        stages = sum(losses[tag][bit][0] for bit in BITS_DB)
        line = table[(tag, 0)]["loss_db"]
        tool_stages = sum(losses[tag][bit][1] for bit in BITS_DB)
        rows.append({"tag": tag, "block": block, "stages": stages, "share": block - stages,
                     "tool_line": line, "tool_stages": tool_stages, "tool_share": line - tool_stages})
    return rows


def share_report(rows, run):
    lines = ["## The top cell's share of the loss", "",
             f"The extracted block's loss in code 0 ({run}) beside the sum of the bypass losses of its five "
             f"extracted stages, each alone between 50 ohm ports (make stage-extracted). The difference is the "
             f"top cell's share. The last column is the same difference in the tool, its drawn line against the "
             f"sum of its own stage models. Each stage alone also loses its own mismatch into 50 ohm, and those "
             f"losses do not add in the line, so the difference holds that as well as the top cell's own trunk "
             f"and wiring.", "",
             "| Frequency | Block, code 0 (dB) | Sum of the stages (dB) | Top cell's share (dB) | Tool's share (dB) |",
             "| --- | --- | --- | --- | --- |"]
    for row in rows:
        lines.append(f"| {row['tag'].replace('g', '.')} GHz | {row['block']:.2f} | {row['stages']:.2f} | "
                     f"{row['share']:+.2f} | {row['tool_share']:+.2f} |")
    lines.append("")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="prediction.py")
    parser.add_argument("--extracted", action="store_true",
                        help="the drawn prediction against the extracted block, with its own limits")
    parser.add_argument("--stages", help="stage losses (checks/stage_losses.tcl) for the top cell's share")
    parser.add_argument("--title", help="heading in place of the comparison's own")
    parser.add_argument("--header", help="a comment line above the heading")
    parser.add_argument("prediction")
    parser.add_argument("folder")
    parser.add_argument("run")
    parser.add_argument("report")
    options = parser.parse_args(arguments)
    if options.stages and not options.extracted:
        parser.error("--stages needs --extracted")
    basis = "extracted" if options.extracted else "schematic"
    limits = EXTRACTED_LIMITS if options.extracted else LIMITS
    try:
        table = read_prediction(options.prediction)
        codes = [read_sweep(Path(options.folder) / code_file(code)) for code in CODES]
        rows, misses = compare(table, codes, limits)
        shares = top_share(read_stage_losses(options.stages), table, codes) if options.stages else None
    except BadData as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    text = report(rows, misses, options.run, basis, options.title, options.header)
    if shares:
        text += "\n" + share_report(shares, options.run)
    partial = Path(options.report + ".partial")
    partial.parent.mkdir(parents=True, exist_ok=True)
    partial.write_text(text)
    partial.replace(options.report)
    for row in misses:
        print(f"prediction: {row['figure']} {row['tag']} code {row['code']}: tool {row['tool']:.4f}, "
              f"{BASES[basis]['bench']} {row['bench']:.4f}, outside {row['limit']}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
