import subprocess
import sys
from pathlib import Path

import pytest

from sparam_data import BITS_DB, Block, CODES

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


# the drawn prediction against the extracted block

def write_stage_losses(path, extracted=None, tool=None, lines=None):
    """Made-up bypass losses of each stage: 0.1 dB a bit's index plus 0.01 dB a tag, and 0.02 dB less in the tool."""
    extracted = extracted or {(tag, bit): 0.3 + 0.1 * index + 0.01 * point
                              for point, tag in enumerate(TAG_POINTS) for index, bit in enumerate(BITS_DB)}
    tool = tool or {key: value - 0.02 for key, value in extracted.items()}
    if lines is None:
        lines = ["# made at test time", "\t".join(prediction.STAGE_COLUMNS)]
        lines += [f"{tag}\t{bit}\t{extracted[(tag, bit)]:.6f}\t{tool[(tag, bit)]:.6f}" for tag, bit in extracted]
    path.write_text("\n".join(lines) + "\n")
    return extracted, tool


def run_extracted(tmp_path, spoil=None, stages=True, block=None):
    tmp_path.mkdir(exist_ok=True)
    block = block or Block()
    block.write_sparam(tmp_path)
    table = tmp_path / "prediction_drawn.tsv"
    write_prediction(table, block, spoil)
    report = tmp_path / "report.md"
    options = ["--extracted"]
    if stages:
        write_stage_losses(tmp_path / "stage_losses.tsv")
        options += ["--stages", str(tmp_path / "stage_losses.tsv")]
    result = subprocess.run([sys.executable, str(SCRIPT), *options, str(table), str(tmp_path), "test run", str(report)],
                            capture_output=True, text=True)
    return result, report


def test_extracted_agrees(tmp_path):
    result, report = run_extracted(tmp_path)
    assert result.returncode == 0, result.stderr
    text = report.read_text()
    assert "## Prediction against the extracted block" in text
    assert "| Figure | Tool | Extracted | Worst difference | At | Limit |" in text
    row = next(line for line in text.splitlines() if line.startswith("| insertion loss |"))
    assert row.startswith("| insertion loss | 2.00 dB | 2.00 dB |") and row.endswith("| 0.15 dB |")
    assert "Every held figure is within its limit." in text
    assert "## The top cell's share of the loss" in text


def test_extracted_limits_beside_schematic():
    assert prediction.EXTRACTED_LIMITS == {"insertion_loss": 0.15, "input_return_loss": 1.0,
                                           "output_return_loss": 1.0, "state_error": 0.2, "phase_spread": 2.0}
    assert prediction.LIMITS == {"insertion_loss": 0.1, "input_return_loss": 0.5, "output_return_loss": 0.5,
                                 "state_error": 0.1, "phase_spread": 2.0}


@pytest.mark.parametrize("column,code,offset,figure,words", [
    ("loss_db", 0, 0.15, "insertion_loss", "insertion loss at 1.5 GHz"),
    ("return_in_db", 7, -1.0, "input_return_loss", "input return loss at 1.5 GHz"),
    ("return_out_db", 30, -1.0, "output_return_loss", "output return loss at 1.5 GHz"),
    ("loss_db", 21, -0.2, "state_error", "state error code 21 at 1.5 GHz"),
])
def test_extracted_just_past_and_inside(tmp_path, column, code, offset, figure, words):
    def spoil(scale):
        def change(tag, row_code, row):
            if tag == "1g5" and row_code == code:
                row[column] += offset * scale
        return change

    inside, report = run_extracted(tmp_path / "inside", spoil(0.9))
    assert inside.returncode == 0, inside.stderr
    assert "Every held figure is within its limit." in report.read_text()
    past, report = run_extracted(tmp_path / "past", spoil(1.1))
    assert past.returncode == 1
    assert f"prediction: {figure} 1g5 code" in past.stderr
    assert ", extracted " in past.stderr
    text = report.read_text()
    assert "1 held figures miss their limit:" in text
    limit = prediction.EXTRACTED_LIMITS[figure]
    assert f"- {words}: tool " in text and f"against {limit}" in text


@pytest.mark.parametrize("scale,status", [(0.9, 0), (1.1, 1)])
def test_extracted_phase_spread_limit(tmp_path, scale, status):
    def spoil(tag, code, row):
        if tag == "2g5" and code == 9:
            row["phase_deg"] += 2.0 * scale
    result, report = run_extracted(tmp_path, spoil)
    assert result.returncode == status, result.stderr
    if status:
        assert "prediction: phase_spread 2g5 code None" in result.stderr
        assert "- phase spread at 2.5 GHz: tool " in report.read_text()


def test_extracted_misses_schematic_limit_only(tmp_path):
    # 0.12 dB of loss is past the schematic's 0.1 dB and inside the block's 0.15 dB
    def spoil(tag, code, row):
        if tag == "0g5" and code == 0:
            row["loss_db"] += 0.12
    schematic, _ = run(tmp_path / "schematic", spoil)
    extracted, _ = run_extracted(tmp_path / "extracted", spoil)
    assert schematic.returncode == 1
    assert extracted.returncode == 0, extracted.stderr


def test_top_share_hand_sum(tmp_path):
    # block code 0 at 2.0 dB; stages 0.3 + 0.4 + 0.5 + 0.6 + 0.7 = 2.5 dB at 0.5 GHz,
    # 0.05 dB more at each later tag; the tool's five stages 0.02 dB less each, 0.1 dB in all
    block = Block()
    block.write_sparam(tmp_path)
    table = tmp_path / "p.tsv"
    write_prediction(table, block)
    extracted, _ = write_stage_losses(tmp_path / "s.tsv")
    losses = prediction.read_stage_losses(tmp_path / "s.tsv")
    codes = [prediction.read_sweep(tmp_path / prediction.code_file(code)) for code in prediction.CODES]
    rows = prediction.top_share(losses, prediction.read_prediction(table), codes)
    assert [row["tag"] for row in rows] == ["0g5", "1g5", "2g5"]
    assert rows[0]["stages"] == pytest.approx(2.5, abs=1e-9)
    assert rows[2]["stages"] == pytest.approx(2.6, abs=1e-9)
    assert [row["share"] for row in rows] == pytest.approx([-0.5, -0.55, -0.6], abs=1e-6)
    assert [row["tool_share"] for row in rows] == pytest.approx([-0.4, -0.45, -0.5], abs=1e-6)
    text = prediction.share_report(rows, "test run")
    assert "| 0.5 GHz | 2.00 | 2.50 | -0.50 | -0.40 |" in text
    assert "| 2.5 GHz | 2.00 | 2.60 | -0.60 | -0.50 |" in text


def test_top_share_unequal_stages(tmp_path):
    # one stage's loss raised at 1.5 GHz moves that tag's share alone, by as much
    block = Block()
    block.write_sparam(tmp_path)
    table = tmp_path / "p.tsv"
    write_prediction(table, block)
    extracted, tool = write_stage_losses(tmp_path / "s.tsv")
    extracted[("1g5", 8)] += 0.25
    write_stage_losses(tmp_path / "raised.tsv", extracted, tool)
    codes = [prediction.read_sweep(tmp_path / prediction.code_file(code)) for code in prediction.CODES]
    table_rows = prediction.read_prediction(table)
    before = prediction.top_share(prediction.read_stage_losses(tmp_path / "s.tsv"), table_rows, codes)
    after = prediction.top_share(prediction.read_stage_losses(tmp_path / "raised.tsv"), table_rows, codes)
    assert [b["share"] - a["share"] for a, b in zip(after, before)] == pytest.approx([0.0, 0.25, 0.0], abs=1e-6)


@pytest.mark.parametrize("damage,message", [
    ("missing", "is missing"),
    ("header", "no header tag bit extracted_db tool_db"),
    ("garbled", "not a number"),
    ("nan", "not finite"),
    ("truncated", "fields, not 4"),
    ("bit", "names tag 1g5 and bit 3"),
    ("row", "no row for tag 2g5 bit 16"),
    ("twice", "given twice"),
])
def test_bad_stage_losses(tmp_path, damage, message):
    block = Block()
    block.write_sparam(tmp_path)
    table = tmp_path / "p.tsv"
    write_prediction(table, block)
    losses = tmp_path / "s.tsv"
    write_stage_losses(losses)
    lines = losses.read_text().splitlines()
    if damage == "missing":
        losses.unlink()
    else:
        if damage == "header":
            lines[1] = "tag\tbit\tloss"
        elif damage == "garbled":
            lines[3] = lines[3].rsplit("\t", 1)[0] + "\t0.1.2"
        elif damage == "nan":
            lines[3] = lines[3].rsplit("\t", 1)[0] + "\tnan"
        elif damage == "truncated":
            lines[3] = "\t".join(lines[3].split("\t")[:3])
        elif damage == "bit":
            lines[8] = "1g5\t3\t0.1\t0.1"
        elif damage == "row":
            lines = lines[:-1]
        elif damage == "twice":
            lines[4] = lines[3]
        losses.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "--extracted", "--stages", str(losses), str(table),
                             str(tmp_path), "x", str(tmp_path / "r.md")], capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "r.md").exists()


def test_extracted_missing_sparam_code(tmp_path):
    block = Block()
    block.write_sparam(tmp_path)
    write_prediction(tmp_path / "p.tsv", block)
    (tmp_path / "sparam_code_30.txt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), "--extracted", str(tmp_path / "p.tsv"), str(tmp_path), "x",
                             str(tmp_path / "r.md")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "sparam_code_30.txt is missing" in result.stderr
    assert not (tmp_path / "r.md").exists()


def test_stages_need_extracted(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--stages", "s.tsv", "p.tsv", str(tmp_path), "x",
                             str(tmp_path / "r.md")], capture_output=True, text=True)
    assert result.returncode == 2
    assert "--stages needs --extracted" in result.stderr


def test_title_and_header(tmp_path):
    block = Block()
    block.write_sparam(tmp_path)
    write_prediction(tmp_path / "p.tsv", block)
    result = subprocess.run([sys.executable, str(SCRIPT), "--extracted", "--title", "Before the refit",
                             "--header", "written at commit abc", str(tmp_path / "p.tsv"), str(tmp_path), "x",
                             str(tmp_path / "r.md")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "r.md").read_text().splitlines()
    assert lines[:2] == ["<!-- written at commit abc -->", "## Before the refit"]
    assert "top cell's share" not in (tmp_path / "r.md").read_text()


# stage losses from the figures of make stage-extracted

STAGE_LOSSES = ROOT / "checks" / "stage_losses.tcl"
FIGURES = ("corner typical tags {0g5 1g5 2g5} stages {} "
           "tool {0g5 {2 {bypass_loss 0.99 step 1.8} 1 {bypass_loss 0.71 step 1.0}} "
           "1g5 {2 {bypass_loss 1.00 step 1.8} 1 {bypass_loss 0.72 step 1.0}} "
           "2g5 {2 {bypass_loss 1.01 step 1.8} 1 {bypass_loss 0.73 step 1.0}}} "
           "simulated {0g5 {2 {bypass_loss 0.995 step 1.81} 1 {bypass_loss 0.702 step 1.02}} "
           "1g5 {2 {bypass_loss 1.004 step 1.80} 1 {bypass_loss 0.709 step 1.02}} "
           "2g5 {2 {bypass_loss 1.019 step 1.79} 1 {bypass_loss 0.720 step 1.01}}}\n")


def stage_losses(tmp_path, text):
    figures = tmp_path / "stage_extracted.figures.tcl"
    if text is not None:
        figures.write_text(text)
    out = tmp_path / "stage_losses.tsv"
    result = subprocess.run(["tclsh", str(STAGE_LOSSES), str(figures), str(out)], capture_output=True, text=True)
    return result, out


def test_stage_losses_table(tmp_path):
    result, out = stage_losses(tmp_path, FIGURES)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[1] == "tag\tbit\textracted_db\ttool_db"
    assert lines[2:] == ["0g5\t2\t0.995\t0.99", "0g5\t1\t0.702\t0.71", "1g5\t2\t1.004\t1.00",
                         "1g5\t1\t0.709\t0.72", "2g5\t2\t1.019\t1.01", "2g5\t1\t0.720\t0.73"]


@pytest.mark.parametrize("text,message", [
    (None, "couldn't open"),
    (FIGURES.replace("simulated", "measured"), "has no 'simulated'"),
    ("corner typical tags {0g5\n", "has no 'tags'"),
    (FIGURES.replace("1 {bypass_loss 0.71 step 1.0}", "1 {step 1.0}"), "bypass_loss"),
])
def test_stage_losses_bad(tmp_path, text, message):
    result, out = stage_losses(tmp_path, text)
    assert result.returncode == 1
    assert result.stderr.startswith("stage_losses: ")
    assert message in result.stderr
    assert not out.exists()
