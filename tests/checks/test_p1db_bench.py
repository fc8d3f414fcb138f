import math
import re

import pytest

from made_up_block import run_deck

# Made-up blocks: a matched 50 ohm input, then out = a v - b v^3 into 50 ohm.
# The fundamental is a V - (3/4) b V^3, so 1 dB of compression falls at
# V^2 = (4/3) (a/b) (1 - 10^(-1/20)), and the available power is V^2 / 100
# (the source's open-circuit amplitude is 2 V). With a = 0.5 and b = 0.2293
# that is 5.00 dBm. ngspice's ^ takes |v| for a negative base, so the cube is
# written out.
A = 0.5
CUBIC = 0.2293


def p1db_dbm(cubic, gain=1.0):
    """Hand figure, gain the filter's |H| ahead of the cubic."""
    volts_squared = 4 / 3 * (A / cubic) * (1 - 10 ** (-1 / 20)) / gain ** 2
    return 10 * math.log10(volts_squared / 100 * 1e3)


def block(node="rf_in", cubic=CUBIC, extra=()):
    cube = f"v({node})*v({node})*v({node})"
    return ["Rin rf_in vss 50", *extra,
            f"Bout x vss V = 2*({A}*v({node}) - {cubic}*{cube})", "Rx x rf_out 50"]


def run_bench(tmp_path, body):
    result = run_deck("p1db.sp", tmp_path, body)
    figures = re.findall(r"^input_p1db_dbm = (\S+)$", result.stdout, re.M)
    return result, [float(value) for value in figures]


# a buffered RC ahead of the cubic makes the compression point depend on the
# tone: |H| = f/fc / sqrt(1 + (f/fc)^2) high-pass, 1 / sqrt(1 + (f/fc)^2) low-pass
CORNER_HZ = 1.5e9
RC = 1 / (2 * math.pi * CORNER_HZ)
HIGH_PASS = ["Bbuffer m vss V = v(rf_in)", f"Cfilter m n {RC / 1000:.6e}", "Rfilter n vss 1k"]
LOW_PASS = ["Bbuffer m vss V = v(rf_in)", "Rfilter m n 1k", f"Cfilter n vss {RC / 1000:.6e}"]


def high_pass(hz):
    ratio = hz / CORNER_HZ
    return ratio / math.sqrt(1 + ratio ** 2)


def low_pass(hz):
    ratio = hz / CORNER_HZ
    return 1 / math.sqrt(1 + ratio ** 2)


def test_cubic_hand_figure(tmp_path):
    result, figures = run_bench(tmp_path, block())
    assert figures == [pytest.approx(p1db_dbm(CUBIC), abs=0.1)]
    assert "lower bound" not in result.stdout


def tanh_p1db_dbm(knee):
    """out = a knee tanh(v / knee): the fundamental by a 4096-point sum."""
    def compression(volts):
        points = 4096
        total = sum(math.tanh(volts * math.sin(2 * math.pi * k / points) / knee) * math.sin(2 * math.pi * k / points)
                    for k in range(points))
        return -20 * math.log10(2 * knee * total / points / volts)
    low, high = 1e-3, 10.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if compression(middle) < 1 else (low, middle)
    return 10 * math.log10(low ** 2 / 100 * 1e3)


def test_just_under_zero_dbm(tmp_path):
    # a tanh knee of 0.4333 V puts the hand figure at -0.20 dBm
    knee = 0.4333
    body = ["Rin rf_in vss 50", f"Bout x vss V = 2*{A}*{knee}*tanh(v(rf_in)/{knee})", "Rx x rf_out 50"]
    result, figures = run_bench(tmp_path, body)
    assert tanh_p1db_dbm(knee) == pytest.approx(-0.20, abs=0.01)
    assert figures == [pytest.approx(-0.20, abs=0.1)]
    assert figures[0] < 0


@pytest.mark.xfail(strict=True, reason="listed miss: the bench takes compression to grow with power, "
                   "so a block whose gain recovers by the 15 dBm top reads as a lower bound")
def test_gain_recovering_at_top(tmp_path):
    # the cubic with b raised 5.2 dB: 1 dB at -0.20 dBm, but past its peak the
    # cubic term outgrows the linear one and the fundamental grows again
    cubic = CUBIC * 10 ** (5.2 / 10)
    result, figures = run_bench(tmp_path, block(cubic=cubic))
    assert figures == [pytest.approx(p1db_dbm(cubic), abs=0.1)]


def test_least_is_last_tone(tmp_path):
    # high-pass: 2.5 GHz passes most, so it compresses first
    result, figures = run_bench(tmp_path, block("n", extra=HIGH_PASS))
    assert figures == [pytest.approx(p1db_dbm(CUBIC, high_pass(2.5e9)), abs=0.1)]


def test_least_is_first_tone(tmp_path):
    # low-pass: 0.5 GHz compresses first, and 2.5 GHz (10.8 dBm) is measured too
    result, figures = run_bench(tmp_path, block("n", extra=LOW_PASS))
    assert figures == [pytest.approx(p1db_dbm(CUBIC, low_pass(0.5e9)), abs=0.1)]
    assert "lower bound" not in result.stdout


def test_linear_block_gives_lower_bound(tmp_path):
    result, figures = run_bench(tmp_path, ["Rin rf_in vss 50", "Rthrough rf_in rf_out 50"])
    assert figures == [15.0]
    assert "input_p1db_dbm below is a lower bound" in result.stdout


def test_bound_only_on_one_tone_is_not_the_figure(tmp_path):
    # a low-pass at 0.3 GHz: 0.5 GHz compresses at 10.8 dBm, 1.5 and 2.5 GHz only past 15 dBm
    corner = 0.3e9
    extra = ["Bbuffer m vss V = v(rf_in)", "Rfilter m n 1k", f"Cfilter n vss {1 / (2 * math.pi * corner) / 1000:.6e}"]
    result, figures = run_bench(tmp_path, block("n", extra=extra))
    gain = 1 / math.sqrt(1 + (0.5e9 / corner) ** 2)
    assert figures == [pytest.approx(p1db_dbm(CUBIC, gain), abs=0.1)]
    assert "no 1 dB compression at 15 dBm" in result.stdout
    assert "input_p1db_dbm below is a lower bound" not in result.stdout


def test_eight_runs_a_tone(tmp_path):
    result, figures = run_bench(tmp_path, block())
    assert result.stdout.count("Initial Transient Solution") == 0
    assert len(re.findall(r"^No\. of Data Rows", result.stdout, re.M)) == 24


def test_broken_block_prints_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, ["Xnowhere vdd vss no_such_cell"])
    assert figures == []
    assert "unknown subckt" in result.stdout + result.stderr
