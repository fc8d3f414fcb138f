"""The top cell's allowance in the design file, from the extracted block and its extracted stages.

    python benches/top_cell_study.py BLOCK.spice STAGE.spice... > build/top_cell_study.md

BLOCK.spice is the block extracted with "rc" (make prediction leaves it in
build/prediction_extracted/netlists) and the stages are build/extracted/stage_*db.spice.
"""

import re
import sys
from itertools import combinations
from pathlib import Path

import numpy

# resistors above this are Magic's parallel paths of no weight at DC
OPEN_OHM = 1e6
# the line's nets, the port spirals' own lead nets of our extracted netlist among them
RF_NETS = re.compile(r"^(rf_in|rf_out|line_(\d+|in|out)|own_spiral\d+_l[ab])(__|$)")
# a port spiral's oxide capacitance, which the tool holds in the spiral's model
SPIRAL_OXIDE = re.compile(r"^CX.*_l[ab]_ox$")
STAGE_NETS = re.compile(r"^(a|b)(__|$)")
ARM = re.compile(r"^xstage_(\d+)db_shunt_(a|b|middle)(__|$)")


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def spice_value(text):
    """A plain number or one with a SPICE scale suffix (Magic writes 0.14652f)."""
    found = VALUE.match(text)
    if not found:
        raise ValueError(text)
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * SCALE.get(suffix, 1.0)


def elements(path):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RCX":
            if fields[0][0] in "RC":
                try:
                    fields[3] = spice_value(fields[3])
                except (IndexError, ValueError):
                    raise SystemExit(f"top_cell_study: {path}: '{line}' has no value a number with at most a scale suffix")
            yield fields


def wiring_farad(path, nets):
    """Extracted capacitance from the given nets to any other net."""
    total = 0.0
    for fields in elements(path):
        if SPIRAL_OXIDE.match(fields[0]):
            continue
        if fields[0][0] == "C" and bool(nets.match(fields[1])) != bool(nets.match(fields[2])):
            total += fields[3]
    return total


def vss_network(path):
    """Conductance matrix of the vss pieces, vss itself left out as ground, and each node's index."""
    pieces = [(a, b, ohm) for name, a, b, ohm, *rest in elements(path)
              if name[0] == "R" and a.startswith("vss") and b.startswith("vss") and ohm < OPEN_OHM]
    neighbours = {}
    for a, b, ohm in pieces:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)

    # only what reaches the port counts
    reached, front = {"vss"}, ["vss"]
    while front:
        node = front.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                front.append(other)
    index = {node: number for number, node in enumerate(sorted(reached - {"vss"}))}
    matrix = numpy.zeros((len(index), len(index)))
    for a, b, ohm in pieces:
        if a not in reached:
            continue
        for p, q in ((a, b), (b, a)):
            if p != "vss":
                matrix[index[p], index[p]] += 1 / ohm
                if q != "vss":
                    matrix[index[p], index[q]] -= 1 / ohm
    return matrix, index


def arm_sources(path):
    """vss pieces at the sources of each shunt switch, by stage and arm."""
    arms = {}
    for fields in elements(path):
        if fields[0][0] != "X" or "sg13_lv_nmos" not in fields:
            continue
        drain, source = fields[1], fields[3]
        for here, there in ((drain, source), (source, drain)):
            found = ARM.match(here)
            if found and there.startswith("vss"):
                arms.setdefault(f"{found.group(1)} dB {found.group(2)}", []).append(there)
    if not arms:
        raise SystemExit(f"top_cell_study: {path} has no shunt switch on vss")
    return arms


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    block, stages = arguments[0], arguments[1:]

    # common return: each arm's current spread evenly over its switch's fingers
    matrix, index = vss_network(block)
    arms = arm_sources(block)
    spread = {}
    for arm, sources in arms.items():
        vector = numpy.zeros(len(index))
        for node in sources:
            if node != "vss":
                if node not in index:
                    raise SystemExit(f"top_cell_study: {node} of the {arm} arm does not reach vss")
                vector[index[node]] += 1 / len(sources)
        spread[arm] = vector
    voltages = {arm: numpy.linalg.solve(matrix, vector) for arm, vector in spread.items()}
    names = sorted(arms, key=lambda arm: (int(arm.split()[0]), arm))
    mutual = {(p, q): float(spread[p] @ voltages[q]) for p, q in combinations(names, 2)}
    fitted = sum(mutual.values()) / len(mutual)

    lines = ["## Common vss return", "",
             "DC resistance to the vss port of each shunt arm's switch sources, its own and shared with every "
             "other arm, the current spread evenly over the switch's fingers.", "",
             "| Arm | Own (ohm) | Least shared (ohm) | Greatest shared (ohm) |", "| --- | --- | --- | --- |"]
    for arm in names:
        shared = [value for pair, value in mutual.items() if arm in pair]
        own = float(spread[arm] @ voltages[arm])
        lines.append(f"| {arm} | {own:.3f} | {min(shared):.3f} | {max(shared):.3f} |")
    lines += ["", f"Mean shared resistance over the {len(mutual)} pairs: {fitted:.3f} ohm (vss_return_ohm).", ""]

    # top cell's capacitance on the RF path
    line_farad = wiring_farad(block, RF_NETS)
    stage_farad = sum(wiring_farad(stage, STAGE_NETS) for stage in stages)
    lines += ["## Capacitance of the RF path", "",
              "| Part | fF |", "| --- | --- |",
              f"| block, rf_in, rf_out and the junctions | {line_farad * 1e15:.1f} |",
              f"| {len(stages)} stages alone, a and b | {stage_farad * 1e15:.1f} |",
              f"| top cell (extraction_pf) | {(line_farad - stage_farad) * 1e15:.1f} |", ""]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
