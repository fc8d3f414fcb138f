import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "checks" / "xschem_netlist.py"
sys.path.insert(0, str(ROOT / "checks"))

import xschem_netlist  # noqa: E402

PORTS = "rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd vss".split()
GOOD_OUTPUT = "No. of Data Rows : 41\ns21_db_1g5          =  -2.229640e+00\n"


def block(tmp_path, header=None):
    header = header or ".subckt step_attenuator " + " ".join(PORTS)
    path = tmp_path / "block.spice"
    path.write_text("* made up block\n.subckt inner a b\nR1 a b 1k\n.ends inner\n"
                    f"{header}\nXinner rf_in rf_out inner\n.ends step_attenuator\n")
    return path


def bench_netlist(tmp_path, instances, extra=""):
    lines = ["** sch_path: made up", "**.subckt step_attenuator_tb"]
    lines += [f"x{index} {' '.join(nodes)} step_attenuator" for index, nodes in enumerate(instances, start=1)]
    lines += ["Vrf_in rf_in GND dc 0 ac 1 portnum 1 z0 50", extra, "**.ends", ".end"]
    path = tmp_path / "tb.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def fake_ngspice(tmp_path, output=GOOD_OUTPUT, status=0):
    path = tmp_path / "fake_ngspice"
    path.write_text(f"#!/bin/sh\ntouch ran\ncat <<'END'\n{output}END\nexit {status}\n")
    path.chmod(0o755)
    return path


def run(tmp_path, block_path, netlist, ngspice=None, *options):
    ngspice = ngspice or fake_ngspice(tmp_path)
    command = [sys.executable, str(SCRIPT), str(block_path), str(netlist), "--ngspice", str(ngspice), *options]
    return subprocess.run(command, capture_output=True, text=True)


def test_ports_in_order(tmp_path):
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS]))
    assert result.returncode == 0, result.stderr
    assert "x1 takes the 10 ports of step_attenuator in order" in result.stdout
    assert "s21_db_1g5 = -2.22964" in result.stdout
    assert (tmp_path / "tb.log").read_text().startswith("* ngspice -b tb.spice")


def test_two_ports_swapped(tmp_path):
    nodes = list(PORTS)
    nodes[2], nodes[3] = nodes[3], nodes[2]
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [nodes]))
    assert result.returncode == 1
    assert "node 3 is code_1 where the port is code_0" in result.stderr
    assert "node 4 is code_0 where the port is code_1" in result.stderr
    assert not (tmp_path / "ran").exists()


def test_supplies_swapped(tmp_path):
    nodes = PORTS[:8] + ["vss", "vdd"]
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [nodes]))
    assert result.returncode == 1
    assert "node 9 is vss where the port is vdd" in result.stderr
    assert "node 10 is vdd where the port is vss" in result.stderr


def test_node_missing(tmp_path):
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS[:-1]]))
    assert result.returncode == 1
    assert "x1 has 9 nodes, .subckt step_attenuator has 10 ports" in result.stderr


def test_no_instance(tmp_path):
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, []))
    assert result.returncode == 1
    assert "has no instance of step_attenuator" in result.stderr


def test_two_instances(tmp_path):
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS, PORTS]))
    assert result.returncode == 1
    assert "has 2 instances of step_attenuator: x1 (line 3), x2 (line 4)" in result.stderr


def test_xschem_own_subckt(tmp_path):
    extra = ".subckt step_attenuator " + " ".join(PORTS) + "\n.ends"
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS], extra))
    assert result.returncode == 1
    assert "xschem wrote its own .subckt step_attenuator" in result.stderr


def test_missing_netlist(tmp_path):
    result = run(tmp_path, block(tmp_path), tmp_path / "absent.spice")
    assert result.returncode == 1
    assert "absent.spice is missing" in result.stderr


def test_missing_block(tmp_path):
    result = run(tmp_path, tmp_path / "absent_block.spice", bench_netlist(tmp_path, [PORTS]))
    assert result.returncode == 1
    assert "absent_block.spice is missing" in result.stderr


def test_block_without_subckt(tmp_path):
    result = run(tmp_path, block(tmp_path, ".subckt other_block a b"), bench_netlist(tmp_path, [PORTS]))
    assert result.returncode == 1
    assert "has no .subckt step_attenuator" in result.stderr


def test_block_defined_twice(tmp_path):
    path = block(tmp_path)
    path.write_text(path.read_text() + ".subckt step_attenuator a b\n.ends\n")
    result = run(tmp_path, path, bench_netlist(tmp_path, [PORTS]))
    assert result.returncode == 1
    assert "defines .subckt step_attenuator 2 times" in result.stderr


def test_continuation_lines(tmp_path):
    header = ("* ports\n.subckt step_attenuator rf_in rf_out\n+ code_0 code_1 code_2\n"
              "* controls and supplies\n+ code_3 code_4 enable\n+ vdd vss")
    path = block(tmp_path, header)
    assert xschem_netlist.subckt_ports(path) == PORTS
    result = run(tmp_path, path, bench_netlist(tmp_path, [PORTS]))
    assert result.returncode == 0, result.stderr


def test_continued_instance(tmp_path):
    netlist = tmp_path / "tb.spice"
    netlist.write_text("** made up\nx1 rf_in rf_out code_0 code_1 code_2\n+ code_3 code_4 enable vdd vss\n"
                       "+ step_attenuator\n.end\n")
    result = run(tmp_path, block(tmp_path), netlist)
    assert result.returncode == 0, result.stderr


def test_parameters_after_ports(tmp_path):
    path = block(tmp_path, ".subckt step_attenuator " + " ".join(PORTS) + " lreturn=0")
    assert xschem_netlist.subckt_ports(path) == PORTS


def test_project_block():
    assert xschem_netlist.subckt_ports(ROOT / "netlist" / "step_attenuator.spice") == PORTS


@pytest.mark.parametrize("value, passes", [(-10.01, False), (-9.99, True), (-1.01, True), (-0.99, False)])
def test_figure_limits(tmp_path, value, passes):
    ngspice = fake_ngspice(tmp_path, f"s21_db_1g5          =  {value:e}\n")
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS]), ngspice)
    assert result.returncode == (0 if passes else 1), result.stderr
    if not passes:
        assert f"s21_db_1g5 = {value:g} is outside -10 to -1" in result.stderr


@pytest.mark.parametrize("output, message", [
    ("No. of Data Rows : 41\n", "ngspice printed no s21_db_1g5"),
    ("s21_db_1g5 = abc\n", "s21_db_1g5 = abc, which is not a number"),
    ("s21_db_1g5 = nan\n", "s21_db_1g5 = nan, which is not finite"),
    ("s21_db_1g5 = -2\ns21_db_1g5 = -3\n", "ngspice printed s21_db_1g5 2 times"),
    ("Error: measure  s21_db_1g5  (FIND) : out of interval\n", "ngspice reported: Error: measure"),
])
def test_bad_output(tmp_path, output, message):
    ngspice = fake_ngspice(tmp_path, output)
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS]), ngspice)
    assert result.returncode == 1
    assert message in result.stderr


def test_ngspice_exit_status(tmp_path):
    ngspice = fake_ngspice(tmp_path, GOOD_OUTPUT, status=1)
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS]), ngspice)
    assert result.returncode == 1
    assert "ngspice exited 1" in result.stderr


def test_ngspice_missing(tmp_path):
    result = run(tmp_path, block(tmp_path), bench_netlist(tmp_path, [PORTS]), tmp_path / "no_ngspice")
    assert result.returncode == 1
    assert "no_ngspice is not found" in result.stderr
