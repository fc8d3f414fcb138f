import subprocess
import sys
from pathlib import Path

import pytest

from sparam_data import Block, CODES

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "checks" / "prediction.py"
sys.path.insert(0, str(ROOT / "checks"))
import prediction  # noqa: E402

TAG_POINTS = {"0g5": 0, "1g5": 20, "2g5": 40}


def write_prediction(path, block, spoil=None):
    """The block's own figures at the tool's tags, as `gomatt predict` writes them."""
    lines = ["# made at test time", "\t".join(prediction.COLUMNS)]
    for tag, point in TAG_POINTS.items():
        for code in CODES:
            row = {"loss_db": -block.gain_db[code][point], "phase_deg": block.phase_deg[code][point],
                   "return_in_db": block.return_in_db[code][point],
                   "return_out_db": block.return_out_db[code][point]}
            if spoil:
                spoil(tag, code, row)
            lines.append("\t".join([tag, str(code)] + [f"{row[name]:.6f}" for name in prediction.COLUMNS[2:]]))
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, spoil=None, block=None):
    tmp_path.mkdir(exist_ok=True)
    block = block or Block()
    block.write_sparam(tmp_path)
    table = tmp_path / "prediction.tsv"
    write_prediction(table, block, spoil)
    report = tmp_path / "report.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(table), str(tmp_path), "test run", str(report)],
                            capture_output=True, text=True)
    return result, report


def test_agrees(tmp_path):
    result, report = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "Every held figure is within its limit." in report.read_text()


@pytest.mark.parametrize("column,code,offset,figure", [
    ("loss_db", 0, 0.1, "insertion_loss"),
    ("return_in_db", 7, -0.5, "input_return_loss"),
    ("return_out_db", 30, -0.5, "output_return_loss"),
    ("loss_db", 21, -0.1, "state_error"),
])
def test_just_past_and_inside(tmp_path, column, code, offset, figure):
    def spoil(scale):
        def change(tag, row_code, row):
            if tag == "1g5" and row_code == code:
                row[column] += offset * scale
        return change

    inside, _ = run(tmp_path / "inside", spoil(0.9))
    assert inside.returncode == 0, inside.stderr
    past, _ = run(tmp_path / "past", spoil(1.1))
    assert past.returncode == 1
    assert f"prediction: {figure} 1g5" in past.stderr


@pytest.mark.parametrize("scale,status", [(0.9, 0), (1.1, 1)])
def test_phase_spread_limit(tmp_path, scale, status):
    # one code's phase moved 2 degrees past the others at 2.5 GHz
    def spoil(tag, code, row):
        if tag == "2g5" and code == 9:
            row["phase_deg"] += 2.0 * scale
    result, _ = run(tmp_path, spoil)
    assert result.returncode == status, result.stderr


def test_worst_both_orders():
    low = {"figure": "state_error", "difference": 0.02}
    high = {"figure": "state_error", "difference": -0.07}
    assert prediction.worst([low, high], "state_error") is high
    assert prediction.worst([high, low], "state_error") is high


def test_worst_of_nothing_fails():
    with pytest.raises(prediction.BadData):
        prediction.worst([], "phase_spread")


def test_missing_prediction(tmp_path):
    Block().write_sparam(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.tsv"), str(tmp_path), "x",
                             str(tmp_path / "r.md")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "none.tsv is missing" in result.stderr
    assert not (tmp_path / "r.md").exists()


def test_missing_sparam_code(tmp_path):
    block = Block()
    block.write_sparam(tmp_path)
    write_prediction(tmp_path / "p.tsv", block)
    (tmp_path / "sparam_code_17.txt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "p.tsv"), str(tmp_path), "x",
                             str(tmp_path / "r.md")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "sparam_code_17.txt is missing" in result.stderr


@pytest.mark.parametrize("damage,message", [
    ("nan", "not finite"),
    ("garbled", "not a number"),
    ("truncated", "fields, not 6"),
    ("row", "no row for tag 2g5 code 31"),
    ("twice", "given twice"),
])
def test_bad_prediction(tmp_path, damage, message):
    block = Block()
    block.write_sparam(tmp_path)
    table = tmp_path / "p.tsv"
    write_prediction(table, block)
    lines = table.read_text().splitlines()
    if damage == "nan":
        lines[5] = lines[5].rsplit("\t", 1)[0] + "\tnan"
    elif damage == "garbled":
        lines[5] = lines[5].rsplit("\t", 1)[0] + "\t1.2.3"
    elif damage == "truncated":
        lines[5] = "\t".join(lines[5].split("\t")[:4])
    elif damage == "row":
        lines = lines[:-1]
    elif damage == "twice":
        lines[6] = lines[5]
    table.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(table), str(tmp_path), "x", str(tmp_path / "r.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "r.md").exists()
