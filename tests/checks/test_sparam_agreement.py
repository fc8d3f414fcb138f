import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sparam_data import POINTS, Block, damage

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "checks" / "sparam_agreement.py"
FIXTURES = ROOT / "tests" / "fixtures"
LAST = POINTS - 1

sys.path.insert(0, str(ROOT / "checks"))
import sparam_agreement  # noqa: E402


def run_check(sparam_block, ac_block, folder):
    sparam_folder = folder / "sparam"
    ac_folder = folder / "ac_ports"
    sparam_folder.mkdir()
    ac_folder.mkdir()
    sparam_block.write_sparam(sparam_folder)
    ac_block.write_ac_ports(ac_folder)
    return subprocess.run([sys.executable, str(SCRIPT), str(sparam_folder), str(ac_folder)],
                          capture_output=True, text=True, cwd=ROOT)


def test_equal_blocks_pass(tmp_path):
    result = run_check(Block(), Block(), tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sparam agreement: pass" in result.stdout


# either side of each limit, at the first and last code and frequency

@pytest.mark.parametrize("code, point", [(0, 0), (31, LAST)])
@pytest.mark.parametrize("step, passes", [(0.049, True), (0.051, False)])
def test_magnitude_limit(tmp_path, code, point, step, passes):
    spoilt = Block()
    spoilt.gain_db[code][point] += step
    result = run_check(Block(), spoilt, tmp_path)
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert f"dB difference {step:.3g} dB at code {code}," in result.stdout


@pytest.mark.parametrize("code, point", [(0, 0), (31, LAST)])
@pytest.mark.parametrize("step, passes", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_phase_limit(tmp_path, code, point, step, passes):
    spoilt = Block()
    spoilt.phase_deg[code][point] += step
    result = run_check(Block(), spoilt, tmp_path)
    assert (result.returncode == 0) == passes, result.stdout + result.stderr
    assert f"deg difference {abs(step):.3g} deg at code {code}," in result.stdout


def test_return_loss_difference_fails(tmp_path):
    spoilt = Block()
    spoilt.return_out_db[12][7] -= 0.06
    result = run_check(Block(), spoilt, tmp_path)
    assert result.returncode != 0
    assert "0.06 dB at code 12, 0.850 GHz, S_2_2" in result.stdout


# the larger of two unequal differences, in both orders

@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_worse_of_two_magnitudes(tmp_path, first, second):
    spoilt = Block()
    spoilt.return_in_db[3][10] += first
    spoilt.return_in_db[20][30] += second
    result = run_check(Block(), spoilt, tmp_path)
    assert result.returncode != 0
    worst = "code 3, 1.000 GHz" if first > second else "code 20, 2.000 GHz"
    assert f"0.06 dB at {worst}, S_1_1" in result.stdout


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_worse_of_two_phases(tmp_path, first, second):
    spoilt = Block()
    spoilt.phase_deg[8][0] += first
    spoilt.phase_deg[9][0] -= second
    result = run_check(Block(), spoilt, tmp_path)
    assert result.returncode == 0
    worst = "code 8" if first > second else "code 9"
    assert f"0.4 deg at {worst}, 0.500 GHz" in result.stdout


def test_real_bench_output_agrees():
    direct = sparam_agreement.read_sweep(FIXTURES / "sparam_code_5_typical.txt")
    driven = sparam_agreement.read_sweep(FIXTURES / "ac_ports_code_5_typical.txt",
                                         names=sparam_agreement.AC_NAMES)
    expected = sparam_agreement.network_from_sparam(direct).s
    reduced = sparam_agreement.network_from_ac(driven).s
    assert np.max(np.abs(20 * np.log10(np.abs(reduced / expected)))) < 1e-4
    assert np.max(np.abs(np.degrees(np.angle(reduced / expected)))) < 1e-3


# bad input fails

def prepared(folder):
    for name in ("sparam", "ac_ports"):
        (folder / name).mkdir()
    Block().write_sparam(folder / "sparam")
    Block().write_ac_ports(folder / "ac_ports")


def assert_fails(folder, *words):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder / "sparam"), str(folder / "ac_ports")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "pass" not in result.stdout
    for word in words:
        assert word in result.stderr


@pytest.mark.parametrize("name", ["sparam/sparam_code_0.txt", "sparam/sparam_code_22.txt",
                                  "ac_ports/ac_ports_code_0.txt", "ac_ports/ac_ports_code_31.txt"])
def test_missing_file(tmp_path, name):
    prepared(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, Path(name).name, "missing")


@pytest.mark.parametrize("kind", ["truncated", "garbled", "nan", "cut short"])
@pytest.mark.parametrize("name", ["sparam/sparam_code_14.txt", "ac_ports/ac_ports_code_14.txt"])
def test_damaged_file(tmp_path, kind, name):
    prepared(tmp_path)
    damage(tmp_path / name, kind)
    assert_fails(tmp_path, Path(name).name)


def test_sparam_columns_in_ac_file(tmp_path):
    prepared(tmp_path)
    (tmp_path / "ac_ports" / "ac_ports_code_2.txt").write_text(
        (tmp_path / "sparam" / "sparam_code_2.txt").read_text())
    assert_fails(tmp_path, "ac_ports_code_2.txt", "header")


def test_open_port_gives_no_impedance(tmp_path):
    prepared(tmp_path)
    path = tmp_path / "ac_ports" / "ac_ports_code_1.txt"
    lines = path.read_text().split("\n")
    fields = lines[1].split()
    fields[1:] = ["1.0", "0.0", "0.0", "0.0", "0.0", "0.0", "1.0", "0.0"]
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines))
    assert_fails(tmp_path, "ac_ports_code_1.txt", "impedance")


def test_wrong_arguments():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "usage" in result.stderr
