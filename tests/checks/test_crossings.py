import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sparam_data import FREQUENCY, Block, damage

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "crossings.py"
CASES = ROOT / "tests" / "cases" / "crossings"
CONFIG = CASES / "crossings.toml"
LIMITS = CASES / "limits.toml"
PREDICTION = CASES / "prediction.tsv"
RETURN_REPORT = CASES / "return_inductance.md"

sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402
import sparam_figures  # noqa: E402
from wrdata import BadData  # noqa: E402

# the made-up study: process, vdd, temp, res, cap
CORNERS = {
    "typical": ("tt", 1.2, 27, "typ", "typ"),
    "slow_hot": ("ss", 1.2, 125, "wcs", "wcs"),
    "slow_hot_low": ("ss", 1.08, 125, "wcs", "wcs"),
    "fast_hot_low": ("ff", 1.08, 125, "bcs", "bcs"),
}
RETURN_CORNERS = ("typical", "slow_hot")
INDUCTANCES = ("43.9p", "100p")
ANCHOR = "slow_hot_low"


def deck_line(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    line = f"* run at {process}, {vdd:g} V, {temp:g} C"
    if res != "typ":
        line += f", res {res}, cap {cap}"
    return line


def write_sparam(folder, corner, block=None, lreturn=None):
    folder.mkdir(parents=True)
    (block or Block()).write_sparam(folder)
    deck = [deck_line(corner), ".param vdd=1.2"]
    if lreturn:
        deck += [f".param lreturn={lreturn}", ".param lreturn = 50p", f".param lreturn={lreturn}"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n.end\n")
    values = sparam_figures.figures(*sparam_figures.read_run(folder))
    (folder / "post.log").write_text("".join(f"{name} = {value:.4f}\n" for name, value in values.items()))


def write_p1db(folder, corner, tones=(10.34, 10.59, 10.92)):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck_line(corner) + "\n")
    lines = ["Note: No compatibility mode selected!"]
    for tone, value in zip(("0.5e9", "1.5e9", "2.5e9"), tones):
        lines.append(f"tone {tone} Hz: input P1dB {value:g} dBm small-signal gain -2.6 dB bracket 9 to 11 dBm")
    lines.append(f"input_p1db_dbm = {min(tones):g}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def write_settle(folder, corner, steps=None):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck_line(corner) + "\n")
    steps = steps or {"enable rising at 0": 16.33, "0 to 31": 17.0, "enable falling at 31 (set-up)": 29.0,
                      "enable rising at 31": 16.67, "31 to 0": 16.0, "15 to 16": 7.67, "16 to 15": 7.0}
    lines = ["| Step | Edge (ns) | Window (ns) | Settling (ns) |", "| --- | --- | --- | --- |"]
    lines += [f"| {label} | 1.00 | 60.0 | {value:.2f} |" for label, value in steps.items()]
    greatest = max(value for label, value in steps.items() if not label.endswith("(set-up)"))
    lines.append(f"settling_ns = {greatest:.2f}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def write_supply(folder, corner, current="0.0123"):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck_line(corner) + "\n")
    (folder / "run.log").write_text(f"Circuit: {deck_line(corner).lower()}\ndecoder_current_ua = {current}\n")


def write_study(runs, blocks=None, large_signal=(ANCHOR,)):
    """Every run folder of the made-up study; blocks maps a corner to its Block."""
    blocks = blocks or {}
    for corner in CORNERS:
        write_sparam(runs / "corners" / "spec" / "sparam" / corner, corner, blocks.get(corner))
        write_supply(runs / "corners" / "spec" / "supply" / corner, corner)
    for corner in large_signal:
        write_p1db(runs / "large_signal" / "spec" / "p1db" / corner, corner)
        write_settle(runs / "large_signal" / "spec" / "settle" / corner, corner)
    for corner in RETURN_CORNERS:
        for text in INDUCTANCES:
            write_sparam(runs / "return" / "spec" / "sparam_return" / f"{corner}_lreturn_{text}", corner,
                         blocks.get((corner, text)), lreturn=text)
    return runs


@pytest.fixture(scope="module")
def made_study(tmp_path_factory):
    return write_study(tmp_path_factory.mktemp("made") / "runs")


@pytest.fixture
def study(tmp_path, made_study):
    return Path(shutil.copytree(made_study, tmp_path / "runs"))


def run_report(tmp_path, runs, prediction=PREDICTION, return_report=RETURN_REPORT):
    out = tmp_path / "doc" / "crossings.md"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "report", str(runs), str(out), "--config", str(CONFIG), "--limits", str(LIMITS),
         "--prediction", str(prediction), "--return-report", str(return_report),
         "--return-corners", ",".join(RETURN_CORNERS), "--lreturn", "100p", "--large-signal-corner", ANCHOR,
         "--command", "make crossings JOBS=4", "--wall-seconds", "1234"],
        capture_output=True, text=True, cwd=ROOT)
    return result, out.read_text() if out.exists() else None


def misses(result):
    return [line for line in result.stdout.splitlines() if line.startswith("crossings: miss: ")]


def table_row(report, first_cells):
    """The one table line that starts with these cells."""
    start = "| " + " | ".join(first_cells) + " |"
    found = [line for line in report.splitlines() if line.startswith(start)]
    assert len(found) == 1, (start, found)
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def assert_failed(result, report, *words):
    assert result.returncode == 1, result.stdout + result.stderr
    assert report is None
    for word in words:
        assert word in result.stderr, (word, result.stderr)


def no_partial(tmp_path):
    return not list((tmp_path / "doc").glob("*.partial")) if (tmp_path / "doc").exists() else True


# whole study

def test_report(tmp_path, study):
    result, report = run_report(tmp_path, study)
    assert result.returncode == 0, result.stderr
    assert misses(result) == []
    assert report.splitlines()[0] == crossings.HEADER
    assert "state_error_mismatch (40 mismatch samples at typical) and area" in report
    assert "judged by signoff run" in report
    assert "make crossings JOBS=4" in report and "20 min 34 s" in report
    assert re.search(r"commit [0-9a-f]{40}", report)
    assert table_row(report, ["typical", "2.000"]) and "### state_error_rms (stretch)" in report
    assert table_row(report, ["slow_hot_low", "10.34"])[4] == "0.5 GHz"
    assert table_row(report, ["slow_hot_low", "17.00"])[4] == "step 0 to 31"
    # the tool's figure and place beside the run
    assert table_row(report, ["fast_hot_low", "2.000"])[5:] == ["3.600", "code 0, 2.5 GHz"]
    assert len(table_row(report, ["slow_hot", "state_error", "at most 1.5 dB"])) == 6


def test_corner_list():
    result = subprocess.run([sys.executable, str(SCRIPT), "corners", str(CONFIG)], capture_output=True, text=True,
                            cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ",".join(CORNERS)


def test_locked_corners():
    corners = crossings.read_corners(ROOT / "signoff" / "crossings.toml")
    assert [corner["name"] for corner in corners if corner["origin"] == "specification"] == \
        ["typical", "slow_hot", "fast_cold"]
    assert len(corners) == 12


# worst place and corner

LAST = len(FREQUENCY) - 1


@pytest.mark.parametrize("first, second", [(0.7, 0.9), (0.9, 0.7)])
def test_state_error_worst_place(tmp_path, first, second):
    block = Block()
    block.gain_db[5][3] -= first
    block.gain_db[22][LAST] -= second
    write_sparam(tmp_path / "run", "typical", block)
    value, code, frequency, error = crossings.sparam_run(tmp_path / "run")["state_error_db"]
    assert value == pytest.approx(0.9, abs=1e-6)
    assert (code, frequency) == ((5, 0.65) if first > second else (22, 2.5))
    assert error == pytest.approx(0.9)


@pytest.mark.parametrize("first, second", [(11.0, 12.0), (12.0, 11.0)])
@pytest.mark.parametrize("figure, attribute", [("input_return_loss_db", "return_in_db"),
                                               ("output_return_loss_db", "return_out_db")])
def test_return_loss_worst_place(tmp_path, figure, attribute, first, second):
    block = Block()
    getattr(block, attribute)[0][LAST] = first
    getattr(block, attribute)[31][0] = second
    write_sparam(tmp_path / "run", "typical", block)
    value, code, frequency, _ = crossings.sparam_run(tmp_path / "run")[figure]
    assert value == pytest.approx(11.0, abs=1e-6)
    assert (code, frequency) == ((0, 2.5) if first < second else (31, 0.5))


@pytest.mark.parametrize("first, second", [(0.3, 0.5), (0.5, 0.3)])
def test_insertion_loss_and_rms_worst_frequency(tmp_path, first, second):
    block = Block()
    for code in range(32):
        block.gain_db[code][0] -= first
        block.gain_db[code][LAST] -= second
    block.gain_db[9][10] -= 0.4
    block.gain_db[9][20] -= 0.6
    write_sparam(tmp_path / "run", "typical", block)
    figures = crossings.sparam_run(tmp_path / "run")
    assert figures["insertion_loss_db"][:3] == pytest.approx((2.5, 0, 0.5 if first > second else 2.5))
    assert figures["state_error_rms_db"][2] == pytest.approx(1.5)
    assert crossings.sparam_where("state_error_rms_db", figures["state_error_rms_db"]) == "1.50 GHz"


def test_phase_spread_place(tmp_path):
    block = Block()
    block.phase_deg[7][30] += 6.0
    block.phase_deg[12][30] -= 5.0
    block.phase_deg[3][10] += 4.0
    write_sparam(tmp_path / "run", "typical", block)
    entry = crossings.sparam_run(tmp_path / "run")["phase_spread_deg"]
    assert entry[0] == pytest.approx(11.0)
    assert crossings.sparam_where("phase_spread_deg", entry) == "codes 7 and 12, 2.00 GHz"


@pytest.mark.parametrize("worse", ["slow_hot", "fast_hot_low"])
def test_worst_corner_of_a_row(tmp_path, worse):
    other = "fast_hot_low" if worse == "slow_hot" else "slow_hot"
    blocks = {worse: Block(), other: Block()}
    blocks[worse].gain_db[17][8] -= 1.2
    blocks[other].gain_db[4][30] -= 1.0
    result, report = run_report(tmp_path, write_study(tmp_path / "runs", blocks))
    assert result.returncode == 0, result.stderr
    cells = table_row(report, ["state_error", "at most 1.5 dB"])
    assert cells[2:7] == [worse, "1.200", "0.300", "holds", "code 17, 0.90 GHz, +1.200 dB"]


@pytest.mark.parametrize("figure, values, worst", [
    ("input_p1db_dbm", {"typical": 4.0, "slow_hot": 3.0}, "slow_hot"),
    ("input_p1db_dbm", {"typical": 3.0, "slow_hot": 4.0}, "typical"),
    ("settling_ns", {"typical": 12.0, "slow_hot": 14.0}, "slow_hot"),
    ("settling_ns", {"typical": 14.0, "slow_hot": 12.0}, "typical"),
])
def test_worst_predicted(figure, values, worst):
    prediction = {(corner, figure): (value, None, None) for corner, value in values.items()}
    assert crossings.worst_predicted(prediction, figure, ["typical", "slow_hot"]) == worst


def write_prediction(path, changes):
    """The made-up prediction with some values changed or lines removed (value None)."""
    lines = []
    for line in PREDICTION.read_text().splitlines():
        fields = line.split("\t")
        key = tuple(fields[:2])
        if key in changes:
            if changes[key] is None:
                continue
            fields[2] = str(changes[key])
        lines.append("\t".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_large_signal_corners(tmp_path):
    prediction = crossings.read_prediction(PREDICTION)
    names = list(CORNERS)
    assert crossings.large_signal_corners(prediction, names, ANCHOR) == [ANCHOR]
    moved = crossings.read_prediction(write_prediction(tmp_path / "moved.tsv", {
        ("fast_hot_low", "input_p1db_dbm"): 3.5, ("typical", "settling_ns"): 20.0}))
    assert crossings.large_signal_corners(moved, names, ANCHOR) == [ANCHOR, "fast_hot_low", "typical"]


def test_large_signal_command(tmp_path):
    path = write_prediction(tmp_path / "moved.tsv", {("typical", "settling_ns"): 20.0})
    result = subprocess.run([sys.executable, str(SCRIPT), "large-signal", str(path), str(CONFIG), ANCHOR],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "slow_hot_low,typical"
    assert "worst input_p1db_dbm at slow_hot_low, the same corner, so it runs once there" in result.stderr
    assert "worst settling_ns at typical\n" in result.stderr


def test_report_with_moved_worst(tmp_path):
    prediction = write_prediction(tmp_path / "moved.tsv", {("typical", "settling_ns"): 20.0})
    runs = write_study(tmp_path / "runs", large_signal=(ANCHOR, "typical"))
    result, report = run_report(tmp_path, runs, prediction=prediction)
    assert result.returncode == 0, result.stderr
    assert "settling_ns at typical" in report
    assert table_row(report, ["typical", "10.34"])


# limits

def spoil_insertion_loss(block, loss):
    for code in range(32):
        block.gain_db[code][12] -= loss - 2.0


@pytest.mark.parametrize("loss, missed", [(5.001, True), (4.999, False)])
def test_max_limit_edge(tmp_path, loss, missed):
    block = Block()
    spoil_insertion_loss(block, loss)
    result, report = run_report(tmp_path, write_study(tmp_path / "runs", {"slow_hot_low": block}))
    assert result.returncode == 0, result.stderr
    cells = table_row(report, ["slow_hot_low", f"{loss:.3f}"])
    assert cells[2:4] == (["-0.001", "missed"] if missed else ["0.001", "holds"])
    expected = ["crossings: miss: slow_hot_low insertion_loss 5.001 dB (limit at most 5 dB) at code 0, 1.10 GHz"]
    assert misses(result) == (expected if missed else [])


@pytest.mark.parametrize("loss, missed", [(9.999, True), (10.001, False)])
def test_min_limit_edge(tmp_path, loss, missed):
    block = Block()
    block.return_in_db[13][40] = loss
    result, report = run_report(tmp_path, write_study(tmp_path / "runs", {"fast_hot_low": block}))
    assert result.returncode == 0, result.stderr
    expected = ["crossings: miss: fast_hot_low input_return_loss 9.999 dB (limit at least 10 dB) at code 13, 2.50 GHz"]
    assert misses(result) == (expected if missed else [])


@pytest.mark.parametrize("value, missed", [(-0.01, True), (0.01, False)])
def test_p1db_limit_edge(tmp_path, value, missed):
    runs = write_study(tmp_path / "runs", large_signal=())
    write_p1db(runs / "large_signal" / "spec" / "p1db" / ANCHOR, ANCHOR, tones=(3.0, value, 4.0))
    write_settle(runs / "large_signal" / "spec" / "settle" / ANCHOR, ANCHOR)
    result, report = run_report(tmp_path, runs)
    assert result.returncode == 0, result.stderr
    expected = ["crossings: miss: slow_hot_low input_p1db -0.01 dBm (limit at least 0 dBm) at 1.5 GHz"]
    assert misses(result) == (expected if missed else [])


def test_stretch_miss(tmp_path, study):
    (study / "corners" / "spec" / "supply" / "typical" / "run.log").write_text("decoder_current_ua = 10.5\n")
    result, report = run_report(tmp_path, study)
    assert result.returncode == 0, result.stderr
    assert misses(result) == ["crossings: miss: typical decoder_current 10.5000 uA (limit at most 10 uA), stretch"]
    assert table_row(report, ["decoder_current (stretch)", "at most 10 uA"])[5] == "missed (stretch)"


def test_return_case_miss(tmp_path):
    block = Block()
    block.gain_db[31][40] -= 1.6
    result, report = run_report(tmp_path, write_study(tmp_path / "runs", {("slow_hot", "100p"): block}))
    assert result.returncode == 0, result.stderr
    assert misses(result) == ["crossings: miss: slow_hot+100pH state_error 1.600 dB (limit at most 1.5 dB) "
                              "at code 31, 2.50 GHz, +1.600 dB"]
    assert table_row(report, ["slow_hot", "state_error"])[5] == "1.600 (code 31, 2.50 GHz, +1.600 dB), missed"


# the tool's prediction

def test_not_predicted(tmp_path, study):
    removed = {(corner, figure): None for corner, figure in
               [("fast_hot_low", figure) for figure in crossings.TOOL_FIGURES]}
    result, report = run_report(tmp_path, study, prediction=write_prediction(tmp_path / "some.tsv", removed))
    assert result.returncode == 0, result.stderr
    assert table_row(report, ["fast_hot_low", "2.000"])[5:] == ["not predicted", "-"]


@pytest.mark.parametrize("line, words", [
    ("typical\tinsertion_loss_db\t3.3x\t0\t2.5", ["line 3", "'3.3x' is not a number"]),
    ("typical\tinsertion_loss_db\t3.3\t0", ["line 3", "4 fields, not 5"]),
    ("typical\tgain_db\t3.3\t0\t2.5", ["line 3", "unknown figure 'gain_db'"]),
    ("typical\tinsertion_loss_db\t3.3\t32\t2.5", ["line 3", "code '32'"]),
    ("typical\tinsertion_loss_db\tnan\t0\t2.5", ["line 3", "not finite"]),
])
def test_garbled_prediction(tmp_path, study, line, words):
    lines = PREDICTION.read_text().splitlines()
    lines[2] = line
    path = tmp_path / "garbled.tsv"
    path.write_text("\n".join(lines) + "\n")
    result, report = run_report(tmp_path, study, prediction=path)
    assert_failed(result, report, str(path), *words)


def test_prediction_without_header(tmp_path, study):
    path = tmp_path / "headless.tsv"
    path.write_text("\n".join(PREDICTION.read_text().splitlines()[2:]) + "\n")
    result, report = run_report(tmp_path, study, prediction=path)
    assert_failed(result, report, "not the header corner figure value code frequency_ghz")


# return inductance report

@pytest.mark.parametrize("text, words", [
    ("The greatest is 4x.9 pH, at stage_4db arm_a.", ["'4x.9' is not a number"]),
    ("The greatest is 43.9 nH, at stage_4db arm_a.", ["is not 'The greatest is N pH, ...'"]),
    ("No figure.", ["0 lines start 'The greatest is', not 1"]),
    ("The greatest is 43.9 pH, at a.\nThe greatest is 40.0 pH, at b.", ["2 lines start"]),
])
def test_garbled_return_inductance(tmp_path, text, words):
    path = tmp_path / "return_inductance.md"
    path.write_text("## Return inductance of the vss plane\n\n" + text + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), "return-inductance", str(path)], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 1 and result.stdout == ""
    for word in [str(path), *words]:
        assert word in result.stderr


def test_return_inductance_line():
    assert crossings.return_inductance(RETURN_REPORT) == "43.9"
    assert crossings.return_inductance(ROOT / "doc" / "return_inductance.md")


def test_report_fails_on_garbled_return_inductance(tmp_path, study):
    path = tmp_path / "return_inductance.md"
    path.write_text("The greatest is about 44 pH, at stage_4db arm_a.\n")
    result, report = run_report(tmp_path, study, return_report=path)
    assert_failed(result, report, str(path), "is not 'The greatest is N pH, ...'")


# missing and garbled runs

@pytest.mark.parametrize("relative", [
    "corners/spec/sparam/fast_hot_low",
    "corners/spec/supply/slow_hot",
    "large_signal/spec/settle/slow_hot_low",
    "return/spec/sparam_return/slow_hot_lreturn_100p",
])
def test_missing_run_folder(tmp_path, study, relative):
    for path in sorted((study / relative).iterdir()):
        path.unlink()
    (study / relative).rmdir()
    result, report = run_report(tmp_path, study)
    assert_failed(result, report, f"{study / relative} is missing")
    assert no_partial(tmp_path)


@pytest.mark.parametrize("name", ["sparam_code_17.txt", "sparam_enable_low.txt", "post.log", "run.sp"])
def test_missing_sparam_file(tmp_path, study, name):
    path = study / "corners" / "spec" / "sparam" / "typical" / name
    path.unlink()
    result, report = run_report(tmp_path, study)
    assert_failed(result, report, f"{path} is missing")


@pytest.mark.parametrize("kind", ["truncated", "garbled", "nan", "cut short"])
def test_garbled_sparam_file(tmp_path, study, kind):
    path = study / "return" / "spec" / "sparam_return" / "typical_lreturn_43.9p" / "sparam_code_4.txt"
    damage(path, kind)
    result, report = run_report(tmp_path, study)
    assert_failed(result, report, str(path))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("relative, old, new, words", [
    ("large_signal/spec/p1db/slow_hot_low/run.log", "input_p1db_dbm = 10.34\n", "", ["no figure input_p1db_dbm"]),
    ("large_signal/spec/p1db/slow_hot_low/run.log", "input_p1db_dbm = 10.34", "input_p1db_dbm = 10.3.4",
     ["input_p1db_dbm", "'10.3.4' is not a number"]),
    ("large_signal/spec/p1db/slow_hot_low/run.log", "input_p1db_dbm = 10.34", "input_p1db_dbm = 10.59",
     ["the least tone gives 10.34"]),
    ("large_signal/spec/settle/slow_hot_low/post.log", "settling_ns = 17.00\n", "", ["no figure settling_ns"]),
    ("large_signal/spec/settle/slow_hot_low/post.log", "| 0 to 31 | 1.00 | 60.0 | 17.00 |",
     "| 0 to 31 | 1.00 | 60.0 | 17.0o |", ["'17.0o' is not a number"]),
    ("corners/spec/supply/fast_hot_low/run.log", "decoder_current_ua = 0.0123", "decoder_current_ua = ",
     ["decoder_current_ua", "'' is not a number"]),
    ("corners/spec/sparam/slow_hot/post.log", "state_error_db = 0.0000", "state_error_db = 0.0100",
     ["state_error_db = 0.01, but the S files give 0.0000"]),
    ("corners/spec/sparam/slow_hot/post.log", "phase_spread_deg = 0.0000\n", "", ["no figure phase_spread_deg"]),
    ("corners/spec/sparam/fast_hot_low/run.sp", "* run at ff, 1.08 V, 125 C", "* run at ff, 1.2 V, 125 C",
     ["not at corner fast_hot_low"]),
    ("corners/spec/sparam/fast_hot_low/run.sp", "* run at ff", "* ran at ff", ["line 1 is not signoff's"]),
    ("return/spec/sparam_return/typical_lreturn_100p/run.sp", ".param lreturn=100p\n.end",
     ".param lreturn=43.9p\n.end", ["the last .param lreturn is 43.9p, not 100p"]),
])
def test_garbled_figure(tmp_path, study, relative, old, new, words):
    path = study / relative
    edit(path, old, new)
    result, report = run_report(tmp_path, study)
    assert_failed(result, report, str(path), *words)
    assert no_partial(tmp_path)


def test_old_report_kept_on_failure(tmp_path, study):
    out = tmp_path / "doc" / "crossings.md"
    out.parent.mkdir()
    out.write_text("earlier\n")
    (study / "corners" / "spec" / "supply" / "typical" / "run.log").write_text("nothing\n")
    result, _ = run_report(tmp_path, study)
    assert result.returncode == 1
    assert out.read_text() == "earlier\n"
    assert no_partial(tmp_path)


def test_limits_row_without_limit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "loose"\nfigure = "sparam.insertion_loss_db"\nunit = "dB"\n')
    with pytest.raises(BadData, match="row loose has neither min nor max"):
        crossings.read_rows(path)
