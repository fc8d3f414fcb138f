import re

from made_up_block import run_deck


def run_bench(tmp_path, body):
    """The bench on a made-up step_attenuator of resistors from vdd."""
    result = run_deck("supply.sp", tmp_path, body)
    figures = re.findall(r"^decoder_current_ua = (\S+)$", result.stdout, re.M)
    return result, figures


def test_greatest_last(tmp_path):
    # 2 uA only with enable low, the last two runs
    result, figures = run_bench(tmp_path, ["Renable vdd enable 600k"])
    assert [round(float(value), 3) for value in figures] == [2.0]


def test_greatest_first(tmp_path):
    # 4 uA while code_4 is low and 1 uA while code_0 is low: 5 uA first in code 0
    result, figures = run_bench(tmp_path, ["Rhigh vdd code_4 300k", "Rlow vdd code_0 1.2meg"])
    assert [round(float(value), 3) for value in figures] == [5.0]


def test_codes_driven(tmp_path):
    # 1 uA in every code with code_2 low and enable high: the greatest is 1 uA, never 0
    result, figures = run_bench(tmp_path, ["Rcode vdd code_2 1.2meg"])
    assert [round(float(value), 3) for value in figures] == [1.0]


def test_broken_block_prints_no_figure(tmp_path):
    # a block that ngspice cannot read leaves no figure, so signoff finds none
    result, figures = run_bench(tmp_path, ["Xnowhere vdd vss no_such_cell"])
    assert figures == []
    assert "unknown subckt" in result.stdout + result.stderr
