import hashlib
import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gds_case import paint
from sparam_data import FREQUENCY, Block

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "datasheet"

sys.path.insert(0, str(ROOT / "benches"))
import datasheet  # noqa: E402
import sparam_figures  # noqa: E402
from wrdata import BadData  # noqa: E402

CORNERS = ("typical", "slow_hot")
SAMPLES = 3
LAST = len(FREQUENCY) - 1

# the kit's layer numbers, written out here
ACTIV, ACTIV_FILLER = (1, 0), (1, 22)
METAL1, METAL1_SLIT = (8, 0), (8, 24)
TOPMETAL2 = (134, 0)
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]


# a made-up signoff run

def write_sparam(folder, block=None):
    folder.mkdir(parents=True)
    (block or Block()).write_sparam(folder)
    values = sparam_figures.figures(*sparam_figures.read_run(folder))
    (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in values.items()))
    return values


def write_p1db(folder, tones):
    folder.mkdir(parents=True)
    lines = ["Note: No compatibility mode selected!"]
    for tone, value in zip(("0.5e9", "1.5e9", "2.5e9"), tones):
        lines.append(f"tone {tone} Hz: input P1dB {value:g} dBm small-signal gain -2.6 dB bracket 9 to 11 dBm")
    lines.append(f"input_p1db_dbm = {min(tones):g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return min(tones)


def write_settle(folder, steps):
    folder.mkdir(parents=True)
    lines = ["| Step | Edge (ns) | Window (ns) | Settling (ns) |", "| --- | --- | --- | --- |"]
    lines += [f"| {label} | 1.00 | 60.0 | {value:.2f} |" for label, value in steps.items()]
    greatest = max(value for label, value in steps.items() if not label.endswith("(set-up)"))
    lines.append(f"settling_ns = {greatest:.2f}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")
    return greatest


def write_gds(path):
    """A 100 by 50 um block: Activ 100 um2 and its filler 50 um2, Metal1 2000 um2 less a
    100 um2 slit, TopMetal2 2000 um2, and GatPoly's keep-out cut 0.4 um wide."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("step_attenuator")
    paint(layout, cell, ACTIV, 0, 0, 10000, 10000)
    paint(layout, cell, ACTIV_FILLER, 20000, 0, 25000, 10000)
    paint(layout, cell, METAL1, 0, 0, 100000, 20000)
    paint(layout, cell, METAL1_SLIT, 50000, 5000, 60000, 15000)
    paint(layout, cell, TOPMETAL2, 0, 30000, 100000, 50000)
    for spec in NOFILL:
        if spec == (5, 23):
            paint(layout, cell, spec, 0, 0, 50000, 50000)
            paint(layout, cell, spec, 50400, 0, 100000, 50000)
        else:
            paint(layout, cell, spec, 0, 0, 100000, 50000)
    layout.write(str(path))


def default_blocks():
    typical, slow_hot = Block(), Block()
    # insertion loss 4.2 dB at 1 GHz, every code alike so that the steps stay exact
    for code in range(32):
        typical.gain_db[code][10] -= 2.2
        slow_hot.gain_db[code][0] -= 3.01
    # output return loss 9.99 dB, just past its limit
    typical.return_out_db[3][LAST] = 9.99
    # input return loss 10.3 dB at 2 GHz
    slow_hot.return_in_db[7][30] = 10.3
    return {"typical": typical, "slow_hot": slow_hot}


def sample_blocks(errors=(0.3, 0.5, 0.4)):
    blocks = []
    for error in errors:
        block = Block()
        block.gain_db[9][20] -= error
        blocks.append(block)
    return blocks


def write_run(base, blocks=None, samples=None, p1db=None, settle=None):
    """The run folder, the GDS and the LEF of a made-up block; returns the run folder."""
    run = base / "signoff" / "step_attenuator"
    blocks = blocks or default_blocks()
    samples = samples or sample_blocks()
    p1db = p1db or {"typical": (10.34, 10.59, 10.92), "slow_hot": (9.5, 9.1, 9.8)}
    settle = settle or {
        "typical": {"enable rising at 0": 16.33, "0 to 31": 17.0, "enable falling at 31 (set-up)": 29.0,
                    "15 to 16": 7.67},
        "slow_hot": {"enable rising at 0": 19.0, "0 to 31": 18.67, "15 to 16": 8.0},
    }
    rows = []
    for corner in CORNERS:
        figures = write_sparam(run / "spec" / "sparam" / corner, blocks[corner])
        for name in ("insertion_loss", "input_return_loss", "output_return_loss", "state_error",
                     "state_error_rms", "phase_spread"):
            unit = "deg" if name == "phase_spread" else "dB"
            suffix = "deg" if name == "phase_spread" else "db"
            rows.append((name, corner, figures[f"{name}_{suffix}"], unit))
        rows.append(("input_p1db", corner, write_p1db(run / "spec" / "p1db" / corner, p1db[corner]), "dBm"))
        rows.append(("settling", corner, write_settle(run / "spec" / "settle" / corner, settle[corner]), "ns"))
        supply = run / "spec" / "supply" / corner
        supply.mkdir(parents=True)
        (supply / "run.log").write_text("decoder_current_ua = 0.0123\n")
        rows.append(("decoder_current", corner, 0.0123, "uA"))
    for index, block in enumerate(samples, start=1):
        figures = write_sparam(run / "spec" / "sparam" / f"typical_sample_{index}", block)
        rows.append(("state_error_mismatch", f"typical sample {index}", figures["state_error_db"], "dB"))
    rows.append(("area", "the bounding box of step_attenuator", 5000.0, "um2"))

    lines = ["row,where,value,unit,netlist"] + [f"{name},{where},{value:.6g},{unit},layout"
                                                 for name, where, value, unit in rows]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")

    least = ("input_return_loss", "output_return_loss", "input_p1db")
    figures = {}
    for name, _, value, _ in rows:
        key = f"spec.{name}"
        value = float(f"{value:.6g}")
        if key not in figures or (value < figures[key] if name in least else value > figures[key]):
            figures[key] = value
    write_gds(base / "block.gds")
    report = {"version": "test", "name": "step_attenuator", "verdict": "PASS", "figures": figures,
              "checks": {"spec": {"status": "pass"}, "faults": {"status": "pass"}},
              "inputs": {"build/gds/step_attenuator.gds": hashlib.sha256((base / "block.gds").read_bytes()).hexdigest()}}
    (run / "report.json").write_text(json.dumps(report, indent=1))
    return run


def arguments(run, out, **given):
    options = {"limits": CASES / "limits.toml", "pending": CASES / "pending", "lef": CASES / "block.lef",
               "gds": run.parents[1] / "block.gds", "crossings": CASES / "crossings.md",
               "rule-values": CASES / "rules.json", "rule-list": CASES / "rules.md", "root": ROOT}
    options.update(given)
    listed = [str(run), str(out)]
    for name, value in options.items():
        listed += [f"--{name}", str(value)]
    return listed


def make_sheet(tmp_path, capsys, run=None, **given):
    run = run or write_run(tmp_path)
    out = tmp_path / "doc"
    status = datasheet.main(arguments(run, out, **given))
    captured = capsys.readouterr()
    text = (out / "datasheet.md").read_text() if (out / "datasheet.md").exists() else None
    return status, text, captured.err, out


def table_row(text, first_cells):
    start = "| " + " | ".join(first_cells) + " |"
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, (start, found)
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def assert_failed(status, text, message, out, *words):
    assert status == 1
    assert text is None
    assert "nothing written" in message
    for word in words:
        assert word in message, (word, message)
    assert not out.exists() or not any(out.iterdir())


@pytest.fixture(scope="module")
def made_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("made"))


@pytest.fixture
def run(tmp_path, made_run):
    shutil.copytree(made_run.parents[1], tmp_path, dirs_exist_ok=True)
    return tmp_path / "signoff" / "step_attenuator"


@pytest.fixture(scope="module")
def sheet(tmp_path_factory, made_run):
    out = tmp_path_factory.mktemp("sheet")
    assert datasheet.main(arguments(made_run, out)) == 0
    return (out / "datasheet.md").read_text(), out


# the whole sheet

def test_sheet(sheet):
    text, out = sheet
    assert text.splitlines()[0] == datasheet.HEADER
    assert "make datasheet" in text.splitlines()[0] and "do not edit" in text.splitlines()[0]
    assert text.splitlines()[2] == "# step_attenuator datasheet"
    for name in datasheet.PLOTS.values():
        assert (out / name).stat().st_size > 0
        assert f"]({name})" in text
    assert sorted(path.name for path in out.iterdir()) == sorted(["datasheet.md", *datasheet.PLOTS.values()])
    assert table_row(text, ["vss"])[1:3] == ["inout, ground", "TopMetal2, 2 ports"]
    assert table_row(text, ["code_3"])[3] == "8 dB bit, high attenuates"
    assert table_row(text, ["slow_hot", "ss"])[2:] == ["wcs", "wcs", "125", "1.2"]
    assert "whose spec check reads PASS, on the block's sources as of commit" in text


def test_plot_folder(tmp_path, capsys, run):
    status, text, message, out = make_sheet(tmp_path, capsys, run=run, **{"plot-folder": "datasheet"})
    assert status == 0, message
    for name in datasheet.PLOTS.values():
        assert (out / "datasheet" / name).is_file()
        assert f"](datasheet/{name})" in text
    assert sorted(path.name for path in out.iterdir()) == ["datasheet", "datasheet.md"]


def test_margin_at_most(sheet):
    cells = table_row(sheet[0], ["insertion_loss", "at most 5 dB", "typical"])
    assert cells[3:] == ["4.20", "0.80", "code 0 at 1.00 GHz", "holds"]


def test_margin_at_least(sheet):
    cells = table_row(sheet[0], ["input_return_loss", "at least 10 dB", "slow_hot"])
    assert cells[3:] == ["10.30", "0.30", "code 7 at 2.00 GHz", "holds"]


def test_just_past_each_limit(sheet):
    cells = table_row(sheet[0], ["insertion_loss", "at most 5 dB", "slow_hot"])
    assert cells[3:] == ["5.01", "-0.01", "code 0 at 0.50 GHz", "missed"]
    cells = table_row(sheet[0], ["output_return_loss", "at least 10 dB", "typical"])
    assert cells[3:] == ["9.99", "-0.01", "code 3 at 2.50 GHz", "missed"]
    assert "miss their row and are not pending: insertion_loss and output_return_loss." in sheet[0]


def test_other_rows(sheet):
    text = sheet[0]
    assert table_row(text, ["input_p1db", "at least 0 dBm", "slow_hot"])[3:] == \
        ["9.10", "9.10", "tone 1.50 GHz", "holds"]
    assert table_row(text, ["settling", "at most 50 ns", "typical"])[3:] == ["17.00", "33.00", "0 to 31", "holds"]
    assert table_row(text, ["area", "at most 200000 um2", "layout"])[3:5] == ["5000", "195000"]
    assert table_row(text, ["decoder_current (stretch)", "at most 10 uA", "typical"])[3:5] == ["0.012", "9.988"]
    assert table_row(text, ["state_error_mismatch", "at most 1.5 dB", "typical, 3 samples"])[3:] == \
        ["0.50", "1.00", "sample 2, code 9 at 1.50 GHz (+0.50 dB)", "holds"]
    assert table_row(text, ["3"])[1:] == ["0.30", "0.50", "0.40"]
    assert table_row(text, ["typical", "-11.00"])[2] == "0.50"


def test_pending_row(sheet):
    text = sheet[0]
    for corner in CORNERS:
        assert table_row(text, ["phase_spread (stretch)", "at most 10 deg", corner])[6] == "pending"
    assert table_row(text, ["phase_spread (stretch)", "31.0 degrees at slow_hot in the made-up run, over the "
                                                     "10 degree goal"])
    assert table_row(text, ["state_error_rms (stretch)", "at most 0.5 dB", "typical"])[6] == "holds"


def test_return_inductance(sheet):
    assert "with up to 60 pH of common return inductance, the largest of the inductances run (40, 60 and 80 pH)" \
        in sheet[0]
    assert "at typical and slow_hot, on commit 0123456" in sheet[0]


def test_density(sheet):
    text = sheet[0]
    assert "100.00 by 50.00 um, 5,000 um2" in text
    assert "covers 5,000 um2" in text
    assert table_row(text, ["Activ"])[1:] == ["5,000", "3.0", "35", "AFil.g, section 5.6", "AFil_g", "1,600"]
    assert table_row(text, ["GatPoly"])[1:3] == ["4,980", "0.0"]
    assert table_row(text, ["GatPoly"])[6] == "750"
    assert table_row(text, ["Metal1"])[2:] == ["38.0", "35", "M1.j, section 5.16", "M1_j", "0"]
    assert table_row(text, ["Metal4"])[3:] == ["35", "M4.j, section 5.17", "Mn_j", "1,750"]
    assert table_row(text, ["TopMetal2"])[2:] == ["40.0", "25", "TM2.c, section 5.25", "TM2_c", "0"]


def test_same_text_twice(tmp_path, made_run, sheet):
    assert datasheet.main(arguments(made_run, tmp_path)) == 0
    for name in ["datasheet.md", *datasheet.PLOTS.values()]:
        assert (tmp_path / name).read_bytes() == (sheet[1] / name).read_bytes(), name


# worst places, unequal values in both orders

@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
def test_state_error_place(tmp_path, first, second):
    block = Block()
    block.gain_db[5][3] -= first
    block.gain_db[22][LAST] += second
    write_sparam(tmp_path / "run", block)
    value, where = datasheet.sparam_places(tmp_path / "run")["state_error_db"]
    assert value == pytest.approx(0.9, abs=1e-6)
    assert where == ("code 5 at 0.65 GHz (+0.90 dB)" if first > second else "code 22 at 2.50 GHz (-0.90 dB)")


@pytest.mark.parametrize("first, second", [(11.0, 12.0), (12.0, 11.0)])
def test_return_loss_place(tmp_path, first, second):
    block = Block()
    block.return_out_db[4][LAST] = first
    block.return_out_db[30][0] = second
    write_sparam(tmp_path / "run", block)
    value, where = datasheet.sparam_places(tmp_path / "run")["output_return_loss_db"]
    assert value == pytest.approx(11.0, abs=1e-6)
    assert where == ("code 4 at 2.50 GHz" if first < second else "code 30 at 0.50 GHz")


@pytest.mark.parametrize("tones, where", [((9.2, 9.6, 9.4), "tone 0.50 GHz"), ((9.6, 9.4, 9.2), "tone 2.50 GHz")])
def test_p1db_place(tmp_path, tones, where):
    write_p1db(tmp_path / "run", tones)
    assert datasheet.p1db_place(tmp_path / "run") == (pytest.approx(9.2), where)


@pytest.mark.parametrize("steps, where", [({"0 to 31": 17.0, "31 to 0": 18.0}, "31 to 0"),
                                          ({"0 to 31": 18.0, "31 to 0": 17.0}, "0 to 31")])
def test_settle_place(tmp_path, steps, where):
    write_settle(tmp_path / "run", {**steps, "enable falling at 31 (set-up)": 30.0})
    assert datasheet.settle_place(tmp_path / "run") == (pytest.approx(18.0), where)


@pytest.mark.parametrize("errors, sample", [((0.3, 0.6, 0.4), 2), ((0.6, 0.3, 0.4), 1)])
def test_mismatch_sample_place(tmp_path, capsys, errors, sample):
    run = write_run(tmp_path, samples=sample_blocks(errors))
    status, text, message, _ = make_sheet(tmp_path, capsys, run=run)
    assert status == 0, message
    cells = table_row(text, ["state_error_mismatch", "at most 1.5 dB", "typical, 3 samples"])
    assert cells[3] == "0.60" and cells[5].startswith(f"sample {sample}, code 9")


def test_inductance_stops_at_first_miss(tmp_path):
    row = {"name": "state_error", "max": 1.5, "unit": "dB"}
    text = (CASES / "crossings.md").read_text()
    path = tmp_path / "crossings.md"
    path.write_text(text.replace("1.100 (code 30, 2.50 GHz, +1.100 dB)", "1.550 (code 30, 2.50 GHz, +1.550 dB), missed"))
    assert datasheet.return_inductance(path, row)["largest"] is None
    path.write_text(text.replace("1.450 (code 28, 2.50 GHz, +1.450 dB)", "1.450 (code 28, 2.50 GHz, +1.450 dB)")
                    .replace("1.600 (code 28, 2.50 GHz, +1.600 dB), missed", "1.300 (code 28, 2.50 GHz, +1.300 dB)"))
    assert datasheet.return_inductance(path, row)["largest"] == 80


# missing and garbled inputs

def test_no_study_falls_back(tmp_path, capsys, run):
    status, text, message, _ = make_sheet(tmp_path, capsys, run=run, crossings=tmp_path / "absent.md")
    assert status == 0, message
    assert "The crossing study's table of return inductance is absent" in text
    assert "The design review's bound of 50 pH (case S1) stands in for it." in text


def test_missing_row_in_values(tmp_path, capsys, run):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("settling,slow_hot,")))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "values.csv", "no figure of row settling at slow_hot")


def test_missing_sample(tmp_path, capsys, run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("state_error_mismatch,typical sample 2,", "state_error_mismatch,x,"))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "state_error_mismatch has samples [1, 3], not 1 to 3")


def test_missing_row_in_report(tmp_path, capsys, run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["spec.input_p1db"]
    path.write_text(json.dumps(report))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "report.json", "no figure spec.input_p1db")


def test_garbled_value(tmp_path, capsys, run):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("state_error,typical,"))
    lines[index] = "state_error,typical,0.0x1,dB,layout"
    path.write_text("\n".join(lines) + "\n")
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "values.csv line", "'0.0x1' is not a number")


def test_garbled_report_figure(tmp_path, capsys, run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    report["figures"]["spec.settling"] = "19.33 ns"
    path.write_text(json.dumps(report))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "spec.settling is '19.33 ns', not a number")


def test_value_unlike_its_run(tmp_path, capsys, run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("input_p1db,typical,10.34,", "input_p1db,typical,10.44,"))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "input_p1db at typical is 10.44, but its run gives 10.3400")


def test_missing_s_file(tmp_path, capsys, run):
    (run / "spec" / "sparam" / "slow_hot" / "sparam_code_17.txt").unlink()
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "sparam_code_17.txt is missing")


def test_missing_enable_low_file(tmp_path, capsys, run):
    (run / "spec" / "sparam" / "typical" / "sparam_enable_low.txt").unlink()
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "sparam_enable_low.txt is missing")


def test_missing_tone_line(tmp_path, capsys, run):
    path = run / "spec" / "p1db" / "typical" / "run.log"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("tone")))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "no line 'tone F Hz")


def test_missing_report(tmp_path, capsys, run):
    (run / "report.json").unlink()
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "report.json is missing")


def test_missing_lef(tmp_path, capsys, run):
    status, text, message, out = make_sheet(tmp_path, capsys, run=run, lef=tmp_path / "none.lef")
    assert_failed(status, text, message, out, "none.lef is missing")


def test_pin_without_function(tmp_path, capsys, run):
    path = tmp_path / "block.lef"
    path.write_text((CASES / "block.lef").read_text().replace("PIN vdd", "PIN vdd_io").replace("END vdd", "END vdd_io"))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run, lef=path)
    assert_failed(status, text, message, out, "pin vdd_io has no function")


def test_gds_not_the_run(tmp_path, capsys, run):
    gds = run.parents[1] / "block.gds"
    layout = db.Layout()
    layout.read(str(gds))
    paint(layout, layout.cell("step_attenuator"), ACTIV, 80000, 40000, 81000, 41000)
    layout.write(str(gds))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run)
    assert_failed(status, text, message, out, "block.gds is not the build/gds/step_attenuator.gds")


def test_rule_values_disagree(tmp_path, capsys, run):
    path = tmp_path / "rules.json"
    path.write_text((CASES / "rules.json").read_text().replace('"GFil_g": 0.15', '"GFil_g": 0.2'))
    status, text, message, out = make_sheet(tmp_path, capsys, run=run, **{"rule-values": path})
    assert_failed(status, text, message, out, "GFil_g is 0.2, but", "GFil.g 15%")


def test_pending_without_reason(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gomatt:stretch:phase_spread\n")
    with pytest.raises(BadData, match="gives no reason"):
        datasheet.read_pending(path, [{"name": "phase_spread"}])


def test_pending_spec_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("step_attenuator:spec:settling   slow in the made-up run\nother:spec:area   another block\n")
    assert datasheet.read_pending(path, [{"name": "settling"}, {"name": "area"}]) == \
        {"settling": "slow in the made-up run"}


def test_garbled_study_cell(tmp_path):
    path = tmp_path / "crossings.md"
    path.write_text((CASES / "crossings.md").read_text().replace("1.400 (code 28, 2.50 GHz, +1.400 dB)",
                                                                 "1.400 (code 28, 2.50 GHz, +1.400 dB), missed"))
    with pytest.raises(BadData, match="disagrees with the limit at most 1.5 dB"):
        datasheet.return_inductance(path, {"name": "state_error", "max": 1.5, "unit": "dB"})


def test_failure_keeps_old_sheet(tmp_path, capsys, run, sheet):
    out = tmp_path / "doc"
    shutil.copytree(sheet[1], out)
    (run / "spec" / "settle" / "typical" / "post.log").unlink()
    status, text, message, _ = make_sheet(tmp_path, capsys, run=run)
    assert status == 1 and "post.log is missing" in message
    assert text == sheet[0]
    assert sorted(path.name for path in out.iterdir()) == sorted(["datasheet.md", *datasheet.PLOTS.values()])
