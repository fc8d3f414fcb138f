"""xschem's netlist of the testbench against the block's .subckt, then one ngspice run of the deck."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "step_attenuator"


class CheckError(Exception):
    pass


def logical_lines(path):
    """(line number, text) of each statement, continuation lines joined and
    comment lines left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path} is missing") from None
    statements = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise CheckError(f"{path} line {line_number}: a continuation line with nothing to continue")
            first, joined = statements[-1]
            statements[-1] = (first, joined + " " + stripped[1:].strip())
        else:
            statements.append((line_number, stripped))
    return statements


def subckt_ports(path, cell=CELL):
    definitions = []
    for line_number, text in logical_lines(path):
        tokens = text.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            definitions.append((line_number, tokens[2:]))
    if not definitions:
        raise CheckError(f"{path} has no .subckt {cell}")
    if len(definitions) > 1:
        lines = ", ".join(str(line_number) for line_number, _ in definitions)
        raise CheckError(f"{path} defines .subckt {cell} {len(definitions)} times (lines {lines})")
    ports = []
    for token in definitions[0][1]:
        if "=" in token or token.lower() == "params:":
            break
        ports.append(token)
    if not ports:
        raise CheckError(f"{path} line {definitions[0][0]}: .subckt {cell} has no ports")
    return ports


def instances(path, cell=CELL):
    """(line number, name, nodes) of each top-level instance of cell."""
    found = []
    depth = 0
    for line_number, text in logical_lines(path):
        tokens = text.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            # xschem writes an empty .subckt for a symbol it descends into
            if len(tokens) > 1 and tokens[1].lower() == cell:
                raise CheckError(f"{path} line {line_number}: xschem wrote its own .subckt {cell}, "
                                 "which would stand in for the block's netlist (the symbol needs spice_primitive=true)")
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            while len(tokens) > 1 and "=" in tokens[-1]:
                tokens.pop()
            if len(tokens) > 1 and tokens[-1].lower() == cell:
                found.append((line_number, tokens[0], tokens[1:-1]))
    return found


def check_order(ports, instance, path, cell=CELL):
    line_number, name, nodes = instance
    where = f"{path} line {line_number}: {name}"
    if len(nodes) != len(ports):
        raise CheckError(f"{where} has {len(nodes)} nodes, .subckt {cell} has {len(ports)} ports ({' '.join(ports)})")
    wrong = [f"node {index} is {node} where the port is {port}"
             for index, (node, port) in enumerate(zip(nodes, ports), start=1)
             if node.lower() != port.lower()]
    if wrong:
        raise CheckError(f"{where} is out of the .subckt's port order: " + "; ".join(wrong))


def check_netlist(block, netlist, cell=CELL):
    ports = subckt_ports(block, cell)
    found = instances(netlist, cell)
    if not found:
        raise CheckError(f"{netlist} has no instance of {cell}")
    if len(found) > 1:
        names = ", ".join(f"{name} (line {line_number})" for line_number, name, _ in found)
        raise CheckError(f"{netlist} has {len(found)} instances of {cell}: {names}")
    check_order(ports, found[0], netlist, cell)
    return found[0][1], ports


def figure(output, name):
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise CheckError("ngspice reported: " + " | ".join(errors))
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if not values:
        raise CheckError(f"ngspice printed no {name}")
    if len(values) > 1:
        raise CheckError(f"ngspice printed {name} {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckError(f"ngspice printed {name} = {values[0]}, which is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"ngspice printed {name} = {values[0]}, which is not finite")
    return value


def simulate(netlist, ngspice, timeout):
    """ngspice -b in the netlist's folder; its output also goes to a .log beside it."""
    netlist = Path(netlist)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", netlist.name], cwd=netlist.parent, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CheckError(f"{ngspice} is not found") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice ran past {timeout} s on {netlist}") from None
    output = result.stdout + result.stderr
    log = netlist.with_suffix(".log")
    partial = log.with_name(log.name + ".partial")
    partial.write_text(f"* ngspice -b {netlist.name}, run by checks/xschem_netlist.py\n" + output)
    partial.replace(log)
    if result.returncode != 0:
        tail = "\n".join(output.strip().splitlines()[-10:])
        raise CheckError(f"ngspice exited {result.returncode} on {netlist}:\n{tail}")
    return output


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", help="the block's netlist, holding .subckt step_attenuator")
    parser.add_argument("netlist", help="the testbench as xschem netlisted it")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--figure", default="s21_db_1g5")
    parser.add_argument("--low", type=float, default=-10.0)
    parser.add_argument("--high", type=float, default=-1.0)
    parser.add_argument("--timeout", type=float, default=600.0)
    arguments = parser.parse_args()

    try:
        name, ports = check_netlist(arguments.block, arguments.netlist)
        value = figure(simulate(arguments.netlist, arguments.ngspice, arguments.timeout), arguments.figure)
        if not arguments.low <= value <= arguments.high:
            raise CheckError(f"{arguments.figure} = {value:g} is outside {arguments.low:g} to {arguments.high:g}")
    except CheckError as error:
        print(f"xschem-check: {error}", file=sys.stderr)
        return 1
    print(f"xschem-check: {name} takes the {len(ports)} ports of {CELL} in order; "
          f"{arguments.figure} = {value:g} (within {arguments.low:g} to {arguments.high:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
