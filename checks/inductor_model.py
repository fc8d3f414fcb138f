"""The port inductor's model (models/inductor2.lib) against the committed Palace table."""

import argparse
import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "em"))
import palace_table  # noqa: E402

FREQUENCIES_GHZ = (0.5, 1.5, 2.5)
PORT_OHM = 50.0
NGSPICE_SECONDS = 60
# the project's pending row for this check
PENDING_ROW = "gomatt:check:inductor_model"
# the table's Q is rounded to 3 decimals from unrounded L and R
Q_CONSISTENCY = 0.01

# figure, column, unit, tolerance as a fraction of the model's figure
FIGURES = [
    ("series L", "series_l_nh", "nH", 0.03),
    ("series R", "series_r_ohm", "ohm", 0.15),
    ("LA shunt C", "shunt_la_c_ff", "fF", 0.20),
    ("LA shunt R", "shunt_la_r_ohm", "ohm", 0.20),
    ("LB shunt C", "shunt_lb_c_ff", "fF", 0.20),
    ("LB shunt R", "shunt_lb_r_ohm", "ohm", 0.20),
]
FORMATS = {"series_l_nh": "{:.4f}", "series_r_ohm": "{:.4f}", "series_q": "{:.2f}",
           "shunt_la_c_ff": "{:.2f}", "shunt_la_r_ohm": "{:.0f}", "shunt_lb_c_ff": "{:.2f}", "shunt_lb_r_ohm": "{:.0f}"}


class CheckError(Exception):
    pass


# EM table

def read_table(path):
    """(comment lines, {frequency_ghz: {column: value}}) of an EM table."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    text = path.read_text()
    if not text:
        raise CheckError(f"{path}: empty")
    if not text.endswith("\n"):
        raise CheckError(f"{path}: truncated (no newline at the end)")
    lines = text.splitlines()
    if not lines[0].startswith("#"):
        raise CheckError(f"{path}: the first line is not a comment naming the generator")

    comments = [line.lstrip("#").strip() for line in lines if line.startswith("#")]
    body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
    if not body:
        raise CheckError(f"{path}: no header line")
    number, header = body[0]
    if header.split("\t") != palace_table.COLUMNS:
        raise CheckError(f"{path}:{number}: header is '{header}', expected the columns "
                         f"{' '.join(palace_table.COLUMNS)} separated by tabs")

    rows = {}
    for number, line in body[1:]:
        fields = line.split("\t")
        if len(fields) != len(palace_table.COLUMNS):
            raise CheckError(f"{path}:{number}: {len(fields)} fields, expected {len(palace_table.COLUMNS)} "
                             "(a truncated row?)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CheckError(f"{path}:{number}: a field is not a number: {line}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise CheckError(f"{path}:{number}: a field is not a finite positive number: {line}")
        frequency = nearest(values[0])
        if frequency is None:
            raise CheckError(f"{path}:{number}: {values[0]:g} GHz is not one of "
                             f"{', '.join(f'{value:g}' for value in FREQUENCIES_GHZ)} GHz")
        if frequency in rows:
            raise CheckError(f"{path}:{number}: a second row at {frequency:g} GHz")
        row = dict(zip(palace_table.COLUMNS, values))
        q = 2 * math.pi * frequency * row["series_l_nh"] / row["series_r_ohm"]
        if abs(row["series_q"] - q) > Q_CONSISTENCY * q:
            raise CheckError(f"{path}:{number}: series_q {row['series_q']:g} does not follow from its L and R "
                             f"(they give {q:.3f})")
        rows[frequency] = row
    for frequency in FREQUENCIES_GHZ:
        if frequency not in rows:
            raise CheckError(f"{path}: no row at {frequency:g} GHz")
    return comments, rows


def nearest(frequency):
    for known in FREQUENCIES_GHZ:
        if abs(frequency - known) < palace_table.FREQUENCY_TOLERANCE_GHZ:
            return known
    return None


def read_pending(path):
    """The reason that the pending list gives PENDING_ROW, or None where it has no such row."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    reason = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if ":" not in fields[0]:
            raise CheckError(f"{path}:{number}: '{fields[0]}' is not NAME:CHECK or NAME:CHECK:ITEM")
        if fields[0] == PENDING_ROW:
            if len(fields) < 2 or not fields[1].strip():
                raise CheckError(f"{path}:{number}: {PENDING_ROW} gives no reason")
            reason = fields[1].strip()
    return reason


# model in ngspice

def deck(model, spiral):
    w, s, d, turns = spiral
    instance = f"inductor2 w={w * 1e-6:.9g} s={s * 1e-6:.9g} d={d * 1e-6:.9g} nr_r={turns:g}"
    start, stop = FREQUENCIES_GHZ[0] * 1e9, FREQUENCIES_GHZ[-1] * 1e9
    # Each port is 2 V behind 50 ohm, so its voltage is 1 + S11 and a
    # terminated port's voltage is S21.
    return f"""* inductor2 in Palace's two arrangements
.include "{Path(model).resolve()}"

* one-port across the leads, sub floating as the ring is in that Palace run
x_across la1 lb1 sub1 {instance}
r_float sub1 0 1e12
v_across source1 lb1 dc 0 ac 2
r_across source1 la1 {PORT_OHM:g}

* two-port against sub, LA driven
x_la la2 lb2 0 {instance}
v_la2 source2 0 dc 0 ac 2
r_la2 source2 la2 {PORT_OHM:g}
r_lb2 lb2 0 {PORT_OHM:g}

* two-port against sub, LB driven
x_lb la3 lb3 0 {instance}
r_la3 la3 0 {PORT_OHM:g}
v_lb3 source3 0 dc 0 ac 2
r_lb3 source3 lb3 {PORT_OHM:g}

.control
set num_threads=1
ac lin {len(FREQUENCIES_GHZ)} {start:g} {stop:g}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ports.txt v(la1,lb1) v(la2) v(lb2) v(la3) v(lb3)
.endc
.end
"""


def run_ngspice(model, spiral, run_dir):
    """{frequency_ghz: [V across, V la2, V lb2, V la3, V lb3]} from one ngspice run in RUN_DIR."""
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    if not Path(model).is_file():
        raise CheckError(f"{model}: missing")
    run_dir.mkdir(parents=True, exist_ok=True)
    output = run_dir / "ports.txt"
    for stale in (output, run_dir / "ngspice.log"):
        if stale.exists():
            stale.unlink()
    (run_dir / "ports.sp").write_text(deck(model, spiral))
    try:
        result = subprocess.run(["ngspice", "-b", "ports.sp"], cwd=run_dir, capture_output=True, text=True,
                                timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran past {NGSPICE_SECONDS} s in {run_dir}") from None
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    first = next((index for index, line in enumerate(lines) if "error" in line.lower()), None)
    if result.returncode != 0 or first is not None:
        said = " / ".join(lines[first:first + 3]) if first is not None else "no error line"
        raise CheckError(f"ngspice failed (exit {result.returncode}) on {model} for w {spiral[0]:g} s {spiral[1]:g} "
                         f"d {spiral[2]:g} nr_r {spiral[3]:g}, see {run_dir / 'ngspice.log'}: {said}")
    if not output.is_file():
        raise CheckError(f"ngspice wrote no {output}")

    voltages = {}
    lines = output.read_text().splitlines()
    for line in lines[1:]:
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise CheckError(f"{output}: cannot read '{line}'") from None
        if len(values) != 11 or not all(math.isfinite(value) for value in values):
            raise CheckError(f"{output}: cannot read '{line}'")
        frequency = nearest(values[0] / 1e9)
        if frequency is None:
            raise CheckError(f"{output}: ngspice ran {values[0]:g} Hz")
        voltages[frequency] = [complex(values[index], values[index + 1]) for index in range(1, 11, 2)]
    if sorted(voltages) != list(FREQUENCIES_GHZ):
        raise CheckError(f"{output}: frequencies {sorted(voltages)} GHz, expected {list(FREQUENCIES_GHZ)}")
    return voltages


def write_port_s(run_dir, ports, s_rows):
    # the same file Palace writes, so that em/palace_table.py reduces both
    names = [(i, j) for i in range(1, ports + 1) for j in range(1, ports + 1)]
    header = ["f (GHz)"]
    for i, j in names:
        header += [f"|S[{i}][{j}]| (dB)", f"arg(S[{i}][{j}]) (deg.)"]
    lines = [",".join(header)]
    for frequency, s in s_rows:
        fields = [repr(frequency)]
        for key in names:
            fields += [repr(20 * math.log10(abs(s[key]))), repr(math.degrees(cmath.phase(s[key])))]
        lines.append(",".join(fields))
    (run_dir / "postpro").mkdir(parents=True, exist_ok=True)
    (run_dir / "postpro" / "port-S.csv").write_text("\n".join(lines) + "\n")


def model_rows(model, spiral, run_dir):
    """{frequency_ghz: {column: value}} of the model, reduced by em/palace_table.py."""
    run_dir = Path(run_dir)
    voltages = run_ngspice(model, spiral, run_dir)
    one_port, two_port = [], []
    for frequency in FREQUENCIES_GHZ:
        across, la2, lb2, la3, lb3 = voltages[frequency]
        one_port.append((frequency, {(1, 1): across - 1}))
        two_port.append((frequency, {(1, 1): la2 - 1, (2, 1): lb2, (1, 2): la3, (2, 2): lb3 - 1}))
    write_port_s(run_dir / "one_port", 1, one_port)
    write_port_s(run_dir / "two_port", 2, two_port)
    try:
        table = palace_table.rows(str(run_dir / "one_port"), str(run_dir / "two_port"), list(FREQUENCIES_GHZ),
                                  PORT_OHM)
    except palace_table.TableError as error:
        raise CheckError(f"the model's ports: {error}") from None
    return {frequency: dict(zip(palace_table.COLUMNS, row)) for frequency, row in zip(FREQUENCIES_GHZ, table)}


# comparison

def compare(model, table):
    results = []
    for frequency in FREQUENCIES_GHZ:
        for name, column, unit, tolerance in FIGURES:
            ours, theirs = model[frequency][column], table[frequency][column]
            difference = (theirs - ours) / ours
            results.append({"frequency": frequency, "name": name, "column": column, "unit": unit,
                            "model": ours, "table": theirs, "difference": difference, "tolerance": tolerance,
                            "inside": abs(difference) <= tolerance})
    return results


def value(column, number):
    return FORMATS[column].format(number)


def percent(fraction):
    shown = round(fraction * 100, 2)
    return f"{shown + 0.0:+.2f}%"


def printout(results):
    lines = [f"{'GHz':>5} {'figure':<11} {'model':>10} {'table':>10} {'unit':<4} {'difference':>11} {'tolerance':>9}"]
    for result in results:
        lines.append(f"{result['frequency']:>5.1f} {result['name']:<11} "
                     f"{value(result['column'], result['model']):>10} {value(result['column'], result['table']):>10} "
                     f"{result['unit']:<4} "
                     f"{percent(result['difference']):>11} {result['tolerance'] * 100:>8.0f}%"
                     f"{'' if result['inside'] else '  outside'}")
    return "\n".join(lines)


# document

def verdict(results):
    outside = [result for result in results if not result["inside"]]
    if not outside:
        return f"Every one of the {len(results)} figures is within its tolerance."
    named = ", ".join(f"{result['name']} at {result['frequency']:g} GHz ({percent(result['difference'])} "
                      f"against {result['tolerance'] * 100:g}%)" for result in outside)
    verb = "is" if len(outside) == 1 else "are"
    return f"{len(outside)} of the {len(results)} figures {verb} outside tolerance: {named}."


def spiral_words(spiral):
    w, s, d, turns = spiral
    return f"{turns:g} turns, w {w:g} um, s {s:g} um and d {d:g} um across the flats of the inner turn"


def same_spiral(one, other):
    return all(abs(a - b) <= 1e-9 * max(abs(a), abs(b)) for a, b in zip(one, other))


def opening(table_path, spiral, block_spiral, model, block_model, table):
    low, high = FREQUENCIES_GHZ[0], FREQUENCIES_GHZ[-1]

    def modelled(rows):
        return (f"{rows[low]['series_l_nh']:.3f} nH with a Q of {rows[low]['series_q']:.2f} at {low:g} GHz and "
                f"{rows[high]['series_q']:.2f} at {high:g} GHz")

    palace = (f"{table[low]['series_l_nh']:.3f} nH with a Q of {table[low]['series_q']:.2f} and "
              f"{table[high]['series_q']:.2f}")
    text = ("The port inductor of step_attenuator, one at rf_in and one at rf_out, is a symmetric octagonal spiral "
            "on TopMetal2 (3 um thick) with TopMetal1 underpasses, the sizing's spiral of "
            f"{spiral_words(block_spiral)}. Its model gives {modelled(block_model)}")
    if same_spiral(spiral, block_spiral):
        return text + f", and Palace gives {palace} (the tables below)."
    return (text + ". This spiral has no field solution. The comparison below is of another spiral, "
            f"{spiral_words(spiral)}, the one {table_path} was solved for: its model gives {modelled(model)}, "
            f"and Palace gives {palace}.")


def document(model_path, table_path, spiral, block_spiral, comments, model, block_model, table, results,
             pending=False):
    high = FREQUENCIES_GHZ[-1]
    by_key = {(result["frequency"], result["column"]): result for result in results}

    lines = [f"<!-- Generated by checks/inductor_model.py from {model_path}, {table_path}, the sizing's spiral "
             "and the pending list (make inductor-model-check); do not edit. -->",
             "# Port inductor", "",
             opening(table_path, spiral, block_spiral, model, block_model, table), "",
             "| Part | File | Made by |",
             "| --- | --- | --- |",
             "| cell port_inductor | build/gds/port_inductor.gds | layout/port_inductor.py, which draws the polygons of "
             "gomatt::inductor::geometry in tool/inductor.tcl (tool/gomatt port-inductor) |",
             f"| model inductor2 | {model_path} | tool/gomatt inductor-model from design/step_attenuator.tcl "
             "(tool/inductor_model.tcl) |",
             f"| EM table | {table_path} | make em (em/palace_model.py, em/palace_run.py, em/palace_table.py) |",
             "",
             "## Model against the field solution", "",
             "Palace solves the drawn GDS twice. The series element comes from a one-port across LA and LB, "
             "in which the ground ring is left floating, and each end's shunt element from a two-port of LA and LB "
             "against the ring. The model is run by ngspice in the same two arrangements, with the subcircuit's "
             "sub node floating in the one-port (tied to ground through 1e12 ohm for the operating point) and "
             "grounded in the two-port, each port 50 ohm. Both sets of S-parameters are reduced by the same "
             "function of em/palace_table.py: Z = R + jwL across the leads, and Y11 + Y12 and Y22 + Y12 at the "
             "two ends, each as a C in parallel with an R (Y12 as the mean of Y12 and Y21). The model's figures below are from that ngspice run of "
             f"{model_path} for the table's spiral, and Palace's are the rows of {table_path}.", "",
             "| Frequency (GHz) | L model (nH) | L Palace (nH) | Difference | R model (ohm) | R Palace (ohm) "
             "| Difference | Q model | Q Palace |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for frequency in FREQUENCIES_GHZ:
        cells = [f"{frequency:g}"]
        for column in ("series_l_nh", "series_r_ohm"):
            result = by_key[(frequency, column)]
            cells += [value(column, result["model"]), value(column, result["table"]), percent(result["difference"])]
        cells += [value("series_q", model[frequency]["series_q"]), value("series_q", table[frequency]["series_q"])]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["",
              "| Frequency (GHz) | End | C model (fF) | C Palace (fF) | Difference | R model (ohm) | R Palace (ohm) "
              "| Difference |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for frequency in FREQUENCIES_GHZ:
        for end in ("la", "lb"):
            cells = [f"{frequency:g}", end.upper()]
            for column in (f"shunt_{end}_c_ff", f"shunt_{end}_r_ohm"):
                result = by_key[(frequency, column)]
                cells += [value(column, result["model"]), value(column, result["table"]),
                          percent(result["difference"])]
            lines.append("| " + " | ".join(cells) + " |")

    lines += ["",
              "A difference is Palace's figure less the model's, as a fraction of the model's. The tolerances are "
              "3% on the series L, 15% on the series R and 20% on each end's shunt C and R, at every frequency.", "",
              verdict(results) + (f" The project's pending list holds this check as row {PENDING_ROW}." if pending else ""),
              "",
              "## What neither side includes", "",
              "Both the model and Palace take their metal from the kit's typical interconnect technology file, which "
              "has no temperature in it. The SG13G2 Process Specification (section 2.13) gives TopMetal2's sheet "
              "resistance a temperature coefficient of 3800 ppm/K from 300 K, so at 125 C the spiral's metal "
              "resistance is about 37% higher and its Q about 27% lower than in the tables above.", "",
              "The same section gives TopMetal2's sheet resistance from 7.5 to 14.5 mohm/sq about the typical 11, "
              "and TopMetal1's from 15 to 21 about 18. The thicknesses of 3.0 um and 2.0 um are given as targets "
              "only, and the technology file comes at typical only. Both sides are at typical, while TopMetal2's "
              "range alone is about 32% either side of it.", "",
              "The model's R solves the section of the turns that run side by side, so it holds the crowding "
              "between neighbouring turns, but not that from the spiral's far side or the current induced in the "
              "tie ring. Those are the first suspects when the series R departs from the model towards "
              f"{high:g} GHz.", "",
              "The model's substrate returns to the cell's tie ring, as Palace's does. In step_attenuator the "
              "spirals have no ring of their own. Their nearest ties lie on one side of each spiral, beyond the "
              "30 um clearance that layout/own_extracted.py holds around the turns, while the block's simulations "
              "carry the model's substrate network to a ring.", "",
              "The silicon is 150 um thick with a floating backside in both, an assumed die thickness that the kit "
              "does not give.", "",
              "The substrate is a uniform 50 ohm cm in both, the RSBLK target of the same section, which allows 37.5 "
              "to 62.5 ohm cm. Its doping profile, including the surface under the PWell block that the cell draws, "
              "is left out.", "",
              "## How the table is made", "",
              "`make em` meshes the drawn GDS, runs Palace in both arrangements at "
              f"{', '.join(f'{frequency:g}' for frequency in FREQUENCIES_GHZ[:-1])} and {FREQUENCIES_GHZ[-1]:g} GHz "
              "and writes the table. It runs outside CI, because a run takes minutes and gigabytes of memory. CI runs "
              "only this comparison (`make inductor-model-check`, in `make test`), so a change to the model or to "
              "the drawn spiral needs a new `make em` and the new table committed. The table's header gives its run:",
              "",
              "```"]
    lines += comments
    lines += ["```", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the port inductor's model with the EM table.")
    parser.add_argument("model")
    parser.add_argument("table")
    parser.add_argument("w", type=float)
    parser.add_argument("s", type=float)
    parser.add_argument("d", type=float)
    parser.add_argument("nr_r", type=float)
    parser.add_argument("out")
    parser.add_argument("--block-spiral", nargs=4, type=float, required=True, metavar=("W", "S", "D", "NR_R"),
                        help="the sizing's spiral, which the document names as the block's")
    parser.add_argument("--pending", help=f"the pending list; a miss passes only where it holds {PENDING_ROW}")
    parser.add_argument("--run-dir", default="build/em/inductor_model")
    args = parser.parse_args(argv)
    spiral = (args.w, args.s, args.d, args.nr_r)
    block_spiral = tuple(args.block_spiral)

    try:
        for name, numbers in (("spiral", spiral), ("block spiral", block_spiral)):
            if not all(math.isfinite(number) and number > 0 for number in numbers):
                raise CheckError(f"{name} w {numbers[0]:g} s {numbers[1]:g} d {numbers[2]:g} nr_r {numbers[3]:g} "
                                 "is not four positive numbers")
        comments, table = read_table(args.table)
        reason = read_pending(args.pending) if args.pending else None
        model = model_rows(args.model, spiral, Path(args.run_dir))
        if same_spiral(spiral, block_spiral):
            block_model = model
        else:
            block_model = model_rows(args.model, block_spiral, Path(args.run_dir) / "block")
    except CheckError as error:
        print(f"inductor model: {error}", file=sys.stderr)
        return 1

    results = compare(model, table)
    print(printout(results))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(document(args.model, args.table, spiral, block_spiral, comments, model, block_model, table,
                                results, pending=reason is not None))
    os.replace(partial, out)

    outside = [result for result in results if not result["inside"]]
    for result in outside:
        print(f"inductor model: {result['name']} at {result['frequency']:g} GHz is "
              f"{percent(result['difference'])} from the model, outside {result['tolerance'] * 100:g}%",
              file=sys.stderr)
    other = not same_spiral(spiral, block_spiral)
    if other:
        print(f"inductor model: the table is of spiral {spiral_words(spiral)}, not the block's "
              f"({spiral_words(block_spiral)}), which has no field solution")
    print(f"inductor model: {verdict(results)} Wrote {out}")
    if args.pending is None:
        return 1 if outside else 0
    if reason is None:
        if outside or other:
            print(f"inductor model: {args.pending} holds no row {PENDING_ROW}", file=sys.stderr)
            return 1
        return 0
    if not outside and not other:
        print(f"inductor model: every figure holds on the block's spiral, so row {PENDING_ROW} must leave "
              f"{args.pending}", file=sys.stderr)
        return 1
    print(f"inductor model: pending, row {PENDING_ROW} of {args.pending}: {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
