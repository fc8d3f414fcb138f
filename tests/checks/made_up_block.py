"""A bench deck of benches/ run by ngspice on a made-up step_attenuator."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
PORTS = "rf_in rf_out code_0 code_1 code_2 code_3 code_4 enable vdd vss"


def run_deck(bench, folder, body):
    """The deck with the subcircuit body in place of the block, at vdd = 1.2 V."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    deck = [lines[0], ".param vdd=1.2", f".subckt step_attenuator {PORTS}", *body, ".ends"] + lines[1:]
    (Path(folder) / "deck.sp").write_text("\n".join(deck) + "\n")
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
