import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from sparam_data import POINTS, Block, damage

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "sparam_figures.py"
FIXTURES = ROOT / "tests" / "fixtures"
LAST = POINTS - 1

sys.path.insert(0, str(ROOT / "benches"))
import sparam_figures  # noqa: E402


def run_figures(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figures_of(block, folder):
    block.write_sparam(folder)
    result = run_figures(folder)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_exact_block(tmp_path):
    values = figures_of(Block(), tmp_path)
    assert values == pytest.approx({
        "insertion_loss_db": 2.0,
        "input_return_loss_db": 20.0,
        "output_return_loss_db": 22.0,
        "state_error_db": 0.0,
        "state_error_rms_db": 0.0,
        "phase_spread_deg": 0.0,
        "enable_low_transmission_db": -11.0,
    }, abs=1e-4)


# worst point at either end of the band

@pytest.mark.parametrize("point", [0, LAST])
def test_insertion_loss_worst_frequency(tmp_path, point):
    block = Block()
    block.gain_db[0][point] = -2.3
    assert figures_of(block, tmp_path)["insertion_loss_db"] == pytest.approx(2.3, abs=1e-4)


@pytest.mark.parametrize("point", [0, LAST])
def test_enable_low_worst_frequency(tmp_path, point):
    block = Block()
    block.enable_low_gain_db[point] = -9.5
    assert figures_of(block, tmp_path)["enable_low_transmission_db"] == pytest.approx(-9.5, abs=1e-4)


@pytest.mark.parametrize("figure, attribute", [("input_return_loss_db", "return_in_db"),
                                               ("output_return_loss_db", "return_out_db")])
@pytest.mark.parametrize("code, point", [(0, 0), (0, LAST), (31, 0), (31, LAST)])
def test_return_loss_worst_code_and_frequency(tmp_path, figure, attribute, code, point):
    block = Block()
    getattr(block, attribute)[code][point] = 12.5
    assert figures_of(block, tmp_path)[figure] == pytest.approx(12.5, abs=1e-4)


@pytest.mark.parametrize("code, point", [(1, 0), (1, LAST), (31, 0), (31, LAST)])
@pytest.mark.parametrize("error", [0.7, -0.7])
def test_state_error_worst_code_and_frequency(tmp_path, code, point, error):
    block = Block()
    block.gain_db[code][point] -= error
    values = figures_of(block, tmp_path)
    assert values["state_error_db"] == pytest.approx(0.7, abs=1e-4)
    # one code off, so the RMS over codes 1 to 31 is the error over the root of 31
    assert values["state_error_rms_db"] == pytest.approx(0.7 / math.sqrt(31), abs=1e-4)


def test_nominal_loss_is_the_sum_of_the_bits_set():
    assert [sparam_figures.nominal_db(code) for code in (0, 1, 2, 5, 16, 21, 31)] == [0, 1, 2, 5, 16, 21, 31]


def test_code_0_moves_every_state_error(tmp_path):
    block = Block()
    block.gain_db[0][LAST] = -2.4
    values = figures_of(block, tmp_path)
    assert values["state_error_db"] == pytest.approx(0.4, abs=1e-4)
    assert values["state_error_rms_db"] == pytest.approx(0.4, abs=1e-4)


def test_rms_takes_the_worst_frequency(tmp_path):
    block = Block()
    for code in range(1, 32):
        block.gain_db[code][3] -= 0.2
        block.gain_db[code][LAST] -= 0.1 if code % 2 else -0.3
    values = figures_of(block, tmp_path)
    at_last = math.sqrt((16 * 0.1 ** 2 + 15 * 0.3 ** 2) / 31)
    assert values["state_error_rms_db"] == pytest.approx(at_last, abs=1e-4)
    assert values["state_error_db"] == pytest.approx(0.3, abs=1e-4)


# the larger of two unequal values, in both orders

@pytest.mark.parametrize("first, second", [(0.9, -1.1), (-1.1, 0.9)])
def test_state_error_worse_of_two(tmp_path, first, second):
    block = Block()
    block.gain_db[7][10] -= first
    block.gain_db[8][10] -= second
    assert figures_of(block, tmp_path)["state_error_db"] == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize("first, second", [(13.0, 12.5), (12.5, 13.0)])
def test_return_loss_worse_of_two(tmp_path, first, second):
    block = Block()
    block.return_in_db[4][20] = first
    block.return_in_db[5][20] = second
    assert figures_of(block, tmp_path)["input_return_loss_db"] == pytest.approx(12.5, abs=1e-4)


@pytest.mark.parametrize("first, second", [(-2.6, -2.4), (-2.4, -2.6)])
def test_insertion_loss_worse_of_two(tmp_path, first, second):
    block = Block()
    block.gain_db[0][5] = first
    block.gain_db[0][6] = second
    assert figures_of(block, tmp_path)["insertion_loss_db"] == pytest.approx(2.6, abs=1e-4)


# phase relative to code 0, code 0 included in the range

def test_phase_spread_counts_code_0(tmp_path):
    block = Block()
    for code in range(1, 32):
        block.phase_deg[code][LAST] += 2.0
    block.phase_deg[17][LAST] += 3.0
    assert figures_of(block, tmp_path)["phase_spread_deg"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-3.0, 4.0), (4.0, -3.0)])
def test_phase_spread_both_signs(tmp_path, first, second):
    block = Block()
    block.phase_deg[5][0] += first
    block.phase_deg[9][0] += second
    assert figures_of(block, tmp_path)["phase_spread_deg"] == pytest.approx(7.0, abs=1e-3)


def test_phase_spread_unwraps_along_frequency(tmp_path):
    block = Block()
    for point in range(POINTS):
        block.phase_deg[3][point] += 200.0 * point / LAST
    assert figures_of(block, tmp_path)["phase_spread_deg"] == pytest.approx(200.0, abs=1e-3)


def test_real_wrdata_file_reads():
    sweep = sparam_figures.read_sweep(FIXTURES / "sparam_code_5_typical.txt")
    assert len(sweep.frequency) == POINTS
    assert sweep.frequency[0] == pytest.approx(0.5e9)
    assert sweep.frequency[-1] == pytest.approx(2.5e9)
    assert 0 < abs(sweep["S_2_1"][0]) < 1


# bad input fails with a message and no figure

def assert_fails(folder, *words):
    result = run_figures(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    for word in words:
        assert word in result.stderr


@pytest.mark.parametrize("name", ["sparam_code_0.txt", "sparam_code_17.txt", "sparam_code_31.txt",
                                  "sparam_enable_low.txt"])
def test_missing_file(tmp_path, name):
    Block().write_sparam(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, name, "missing")


@pytest.mark.parametrize("kind", ["truncated", "garbled", "nan"])
@pytest.mark.parametrize("name", ["sparam_code_0.txt", "sparam_code_30.txt", "sparam_enable_low.txt"])
def test_damaged_line(tmp_path, kind, name):
    Block().write_sparam(tmp_path)
    damage(tmp_path / name, kind)
    assert_fails(tmp_path, name, "line 3")


def test_file_cut_short(tmp_path):
    Block().write_sparam(tmp_path)
    damage(tmp_path / "sparam_code_12.txt", "cut short")
    assert_fails(tmp_path, "sparam_code_12.txt", "19 frequencies")


def test_empty_file(tmp_path):
    Block().write_sparam(tmp_path)
    (tmp_path / "sparam_code_9.txt").write_text("")
    assert_fails(tmp_path, "sparam_code_9.txt", "header")


def test_wrong_columns(tmp_path):
    Block().write_sparam(tmp_path)
    path = tmp_path / "sparam_code_4.txt"
    path.write_text(path.read_text().replace("S_2_2", "S_3_3"))
    assert_fails(tmp_path, "sparam_code_4.txt", "header")


def test_frequencies_differ_between_codes(tmp_path):
    Block().write_sparam(tmp_path)
    path = tmp_path / "sparam_code_6.txt"
    path.write_text(path.read_text().replace("1.00000000e+09", "1.00100000e+09"))
    assert_fails(tmp_path, "sparam_code_6.txt", "frequencies differ")


def test_no_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
