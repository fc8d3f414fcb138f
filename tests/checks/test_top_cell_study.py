import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "top_cell_study.py"

# Two stages' shunt switches on vss pieces. The 1 dB arms reach a node of
# their stage through 0.5 ohm each, which reaches the shared node through
# 0.2 ohm, the 2 dB arm's two fingers reach the shared node through 1 ohm
# each, and the shared node reaches the vss port through 1 ohm, beside a
# 1e9 ohm path that carries nothing. By hand the two 1 dB arms share 1.2 ohm
# and each shares 1 ohm with the 2 dB arm, which has 1.5 ohm of its own and
# the 1 dB arms 1.7 ohm.
BLOCK = """* made up
.subckt step_attenuator rf_in rf_out vss
X1 xstage_1db_shunt_a__n1 gate vss__s1 vss__s1 sg13_lv_nmos w=5u l=0.13u
X2 xstage_1db_shunt_b__n1 gate vss__s2 vss__s2 sg13_lv_nmos w=5u l=0.13u
X3 vss__s3 gate xstage_2db_shunt_a vss__s3 sg13_lv_nmos w=5u l=0.13u
X4 vss__s4 gate xstage_2db_shunt_a vss__s4 sg13_lv_nmos w=5u l=0.13u
R1 vss__s1 vss__stage 0.5
R2 vss__s2 vss__stage 0.5
R7 vss__stage vss__shared 0.2
R3 vss__s3 vss__shared 1.0
R4 vss__s4 vss__shared 1.0
R5 vss__shared vss 1.0
R6 vss__shared vss 1e9
C1 rf_in vss 30e-15
C2 line_1__n3 vss__s1 20e-15
C3 rf_out rf_in 5e-15
C4 rf_out gate 10e-15
.ends
"""
STAGE = """* made up
.subckt stage a b vss
C1 a vss 12e-15
C2 b__n1 vss 8e-15
C3 a b 3e-15
.ends
"""


def run(tmp_path, block=BLOCK):
    (tmp_path / "block.spice").write_text(block)
    (tmp_path / "stage.spice").write_text(STAGE)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "block.spice"), str(tmp_path / "stage.spice")],
                          capture_output=True, text=True)


def test_hand_network(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| 1 dB a | 1.700 | 1.000 | 1.200 |" in lines
    assert "| 1 dB b | 1.700 | 1.000 | 1.200 |" in lines
    assert "| 2 dB a | 1.500 | 1.000 | 1.000 |" in lines
    assert "Mean shared resistance over the 3 pairs: 1.067 ohm (vss_return_ohm)." in lines
    # RF nets: 30 + 20 + 10 fF (rf_out to rf_in is inside the path); stage: 12 + 8 fF
    assert "| block, rf_in, rf_out and the junctions | 60.0 |" in lines
    assert "| 1 stages alone, a and b | 20.0 |" in lines
    assert "| top cell (extraction_pf) | 40.0 |" in lines


def test_no_arm(tmp_path):
    result = run(tmp_path, BLOCK.replace("shunt", "series"))
    assert result.returncode != 0
    assert "has no shunt switch on vss" in result.stderr


def test_arm_cut_off(tmp_path):
    result = run(tmp_path, BLOCK.replace("R3 vss__s3 vss__shared 1.0", "R3 vss__s3 vss__shared 1e12"))
    assert result.returncode != 0
    assert "vss__s3 of the 2 dB a arm does not reach vss" in result.stderr


def test_scaled_value(tmp_path):
    # Magic writes its capacitors with a scale suffix
    result = run(tmp_path, BLOCK.replace("C1 rf_in vss 30e-15", "C1 rf_in vss 30f"))
    assert result.returncode == 0, result.stderr
    assert "| top cell (extraction_pf) | 40.0 |" in result.stdout.splitlines()


def test_garbled_value(tmp_path):
    result = run(tmp_path, BLOCK.replace("C1 rf_in vss 30e-15", "C1 rf_in vss 30x"))
    assert result.returncode != 0
    assert "'C1 rf_in vss 30x' has no value a number with at most a scale suffix" in result.stderr


def test_spiral_nets_and_oxide(tmp_path):
    # a port spiral's lead net counts as the line; its oxide share does not
    block = BLOCK.replace("C4 rf_out gate 10e-15", "C4 rf_out gate 10e-15\nC5 own_spiral1_lb vss 7e-15\n"
                          "CXinductor_in_lb_ox own_spiral1_lb Xinductor_in_lb_ox 25e-15")
    result = run(tmp_path, block)
    assert result.returncode == 0, result.stderr
    assert "| top cell (extraction_pf) | 47.0 |" in result.stdout.splitlines()
