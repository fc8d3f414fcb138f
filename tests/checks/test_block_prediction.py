import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "checks"))
import block_prediction  # noqa: E402

SCRIPT = ROOT / "checks" / "block_prediction.py"
CORNERS = ("typical", "slow_hot", "fast_cold")


def write(tmp_path, settling_tool=(10.0, 10.0, 10.0), settling_bench=(10.0, 10.0, 10.0), extra_tool="", bench_netlist="schematic"):
    tool = ["corner\tfigure\tvalue"]
    bench = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(CORNERS):
        tool += [f"{corner}\tsettling_ns\t{settling_tool[index]}", f"{corner}\tinput_p1db_dbm\t6.5",
                 f"{corner}\tdecoder_current_ua\t0.002"]
        bench += [f"settling,{corner},{settling_bench[index]},ns,{bench_netlist}", f"input_p1db,{corner},10.1,dBm,{bench_netlist}",
                  f"decoder_current,{corner},0.017,uA,{bench_netlist}"]
    (tmp_path / "block.tsv").write_text("\n".join(tool) + extra_tool + "\n")
    (tmp_path / "values.csv").write_text("\n".join(bench) + "\n")


def run(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "block.tsv"), str(tmp_path / "values.csv"),
                             "a made-up run", str(tmp_path / "out.md")], capture_output=True, text=True)
    report = (tmp_path / "out.md").read_text() if (tmp_path / "out.md").exists() else None
    return result, report


def test_within_thirty_percent(tmp_path):
    write(tmp_path, settling_tool=(12.9, 7.1, 10.0))
    result, report = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| settling | typical | 12.9 ns | 10.0 ns | +29% | 30% |" in report
    assert "| input p1db | slow_hot | 6.50 dBm | 10.10 dBm | -3.60 dB | shown |" in report
    assert "| decoder current | fast_cold | 0.0020 uA | 0.0170 uA | x0.118 | shown |" in report


@pytest.mark.parametrize("tool", [(10.0, 13.1, 10.0), (10.0, 10.0, 6.9)])
def test_just_past_thirty_percent_fails(tmp_path, tool):
    write(tmp_path, settling_tool=tool)
    result, report = run(tmp_path)
    assert result.returncode == 1
    assert "outside 30%" in result.stderr
    assert "1 settling predictions miss" in report


def test_missing_figure_fails(tmp_path):
    write(tmp_path)
    path = tmp_path / "block.tsv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "slow_hot\tinput_p1db" not in line) + "\n")
    result, report = run(tmp_path)
    assert result.returncode == 1 and report is None
    assert "no input_p1db_dbm at slow_hot" in result.stderr


def test_garbled_value_fails(tmp_path):
    write(tmp_path)
    path = tmp_path / "values.csv"
    path.write_text(path.read_text().replace("settling,typical,10.0", "settling,typical,1O.0"))
    result, report = run(tmp_path)
    assert result.returncode == 1 and report is None
    assert "not a number" in result.stderr


def test_twice_given_fails(tmp_path):
    write(tmp_path, extra_tool="\ntypical\tsettling_ns\t11.0")
    result, report = run(tmp_path)
    assert result.returncode == 1 and report is None
    assert "given twice" in result.stderr


def test_extracted_values_fail(tmp_path):
    write(tmp_path, bench_netlist="extracted")
    result, report = run(tmp_path)
    assert result.returncode == 1 and report is None


def test_missing_bench_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "values.csv").unlink()
    result, report = run(tmp_path)
    assert result.returncode == 1 and report is None
    assert "is missing" in result.stderr
