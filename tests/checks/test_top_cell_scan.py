import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "top_cell_scan.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_design_without_allowance(tmp_path):
    design = tmp_path / "design.tcl"
    design.write_text("set extraction_pf 0.1\n")
    result = run(design, "devices", "params", tmp_path)
    assert result.returncode != 0
    assert "the design lacks ['vss_return_ohm']" in result.stderr


def test_missing_design(tmp_path):
    result = run(tmp_path / "none.tcl", "devices", "params", tmp_path)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_missing_sparam_files(tmp_path):
    design = tmp_path / "design.tcl"
    design.write_text("set extraction_pf 0.1\nset vss_return_ohm 0.0\n")
    result = run(design, "devices", "params", tmp_path / "no_runs")
    assert result.returncode != 0
    assert result.stderr.startswith("top_cell_scan: ")
