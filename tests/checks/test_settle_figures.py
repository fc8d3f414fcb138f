import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from made_up_block import ROOT, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import settle_figures  # noqa: E402
TONE = 1.5e9
VDD = 1.2

# the bench's schedule: edge (ns), enable and code after it; enable low at code 0 first
SCHEDULE = [(1, True, 0), (61, True, 31), (121, False, 31), (140, True, 31),
            (200, True, 0), (260, True, 15), (279, True, 16), (339, True, 15)]
STOP_NS = 399


def level(enable, code):
    """Made-up state loss in dB: the code, or 40 dB with enable low."""
    return -float(code) if enable else -40.0


def exponential(tau_ns):
    return lambda t, step: math.exp(-t / tau_ns)


def ramp(end_ns):
    return lambda t, step: max(0.0, 1 - t / end_ns)


def control(states, schedule, bit, t_ns):
    """Bits 0 to 4 are the code, 5 is enable, with 100 ps ramps centred on each edge."""
    def level_of(state):
        return int(state[0]) if bit == 5 else (state[1] >> bit) & 1
    value = level_of(states[0])
    for step, (edge, _, _) in enumerate(schedule):
        if t_ns < edge - 0.05:
            break
        old, new = level_of(states[step]), level_of(states[step + 1])
        value = old + (new - old) * min(1.0, (t_ns - edge + 0.05) / 0.1)
    return value * VDD


def write_run(folder, shapes=None, schedule=SCHEDULE, stop_ns=STOP_NS, wobble=None):
    """A synthetic run folder. shapes maps a step label to the fraction of its
    dB change still to go at t ns after the edge (default tau 1 ns)."""
    shapes = shapes or {}
    period = 1 / TONE
    grid = period / 32
    count = int(stop_ns * 1e-9 / grid)
    states = [(False, 0)] + [(enable, code) for _, enable, code in schedule]
    rows = ["time v(rf_out) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(enable)"]
    for index in range(count + 1):
        t = index * grid
        t_ns = t * 1e9
        current = 0
        while current < len(schedule) and schedule[current][0] <= t_ns:
            current += 1
        now = states[current]
        db = level(*now)
        if current:
            before, edge = states[current - 1], schedule[current - 1][0]
            name = settle_figures.label(before, now)
            shape = shapes.get(name, exponential(1.0))
            db += (level(*before) - level(*now)) * shape(t_ns - edge, name)
            if wobble and name == wobble:
                db += 0.5 * math.sin(2 * math.pi * (t_ns - edge) / 3.0)
        output = 10 ** (db / 20) * math.sin(2 * math.pi * TONE * t)
        rows.append(" ".join(f"{value:.9e}" for value in
                             [t, output] + [control(states, schedule, bit, t_ns) for bit in range(6)]))
    Path(folder, settle_figures.WAVE_FILE).write_text("\n".join(rows) + "\n")
    Path(folder, settle_figures.TONE_FILE).write_text(f"tone_hz {TONE:.0f}\n")


def run(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "settle_figures.py"), str(folder)],
                            capture_output=True, text=True)
    figures = re.findall(r"^settling_ns = (\S+)$", result.stdout, re.M)
    return result, [float(value) for value in figures]


def test_exponential_hand_figure(tmp_path):
    # 31 to 0 with tau 4 ns: 31 dB e^(-t/4) falls to 0.1 dB at 4 ln 310 = 22.94 ns
    write_run(tmp_path, {"31 to 0": exponential(4.0)})
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [pytest.approx(4 * math.log(310), abs=0.7)]


def test_just_past_fifty(tmp_path):
    # 0 to 31 as a straight ramp ending at 51 ns: inside 0.1 dB from 50.9 ns
    write_run(tmp_path, {"0 to 31": ramp(51.0)})
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(figures) == 1 and 50.0 < figures[0] < 51.6


def test_just_under_fifty(tmp_path):
    # the same ramp ending at 49.5 ns: inside from 49.4 ns
    write_run(tmp_path, {"0 to 31": ramp(49.5)})
    result, figures = run(tmp_path)
    assert len(figures) == 1 and 49.0 < figures[0] < 50.0


def test_greatest_first(tmp_path):
    # enable rising at 0, 40 dB with tau 3 ns: 3 ln 400 = 17.97 ns
    write_run(tmp_path, {"enable rising at 0": exponential(3.0)})
    result, figures = run(tmp_path)
    assert figures == [pytest.approx(3 * math.log(400), abs=0.7)]


def test_greatest_last(tmp_path):
    # 16 to 15, 1 dB with tau 8 ns: 8 ln 10 = 18.42 ns
    write_run(tmp_path, {"16 to 15": exponential(8.0)})
    result, figures = run(tmp_path)
    assert figures == [pytest.approx(8 * math.log(10), abs=0.7)]


def test_never_in_band_fails(tmp_path):
    write_run(tmp_path, wobble="15 to 16")
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []
    assert "has not settled" in result.stderr


def test_unsettled_set_up_fails(tmp_path):
    # enable falling at 31: 9 dB with tau 5 ns needs 22.5 ns of its 19
    write_run(tmp_path, {"enable falling at 31": exponential(5.0)})
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []
    assert "121.00 ns has not settled" in result.stderr


def test_missing_step_fails(tmp_path):
    # 16 to 15 left out
    write_run(tmp_path, schedule=SCHEDULE[:-1], stop_ns=339)
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []
    assert "'16 to 15' is found 0 times" in result.stderr


def test_short_window_fails(tmp_path):
    # 15 to 16 followed by 16 to 15 after 40 ns
    schedule = SCHEDULE[:-1] + [(319, True, 15)]
    write_run(tmp_path, schedule=schedule, stop_ns=379)
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []
    assert "'15 to 16' has 40.0 ns" in result.stderr


def test_missing_wave_fails(tmp_path):
    write_run(tmp_path)
    Path(tmp_path, settle_figures.WAVE_FILE).unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []
    assert "is missing" in result.stderr


def test_missing_tone_fails(tmp_path):
    write_run(tmp_path)
    Path(tmp_path, settle_figures.TONE_FILE).unlink()
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path)
    path = Path(tmp_path, settle_figures.WAVE_FILE)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []
    assert "line 501" in result.stderr


def test_wrong_header_fails(tmp_path):
    write_run(tmp_path)
    path = Path(tmp_path, settle_figures.WAVE_FILE)
    path.write_text(path.read_text().replace("v(enable)", "v(enable_n)", 1))
    result, figures = run(tmp_path)
    assert result.returncode != 0 and figures == []
    assert "header" in result.stderr


def test_bench_on_made_up_block(tmp_path):
    # The gain follows enable through 1k and 1.5 pF (tau 1.5 ns), from 0.1 of
    # full with enable low. Rising, 0.9 e^(-t/tau) must fall under
    # 1 - 10^(-0.1/20) = 0.01145, at 1.5 ln 78.6 = 6.55 ns. The codes drive nothing.
    body = ["Rin rf_in vss 50", "Rgate enable gate 1k", "Cgate gate vss 1.5p",
            "Bout x vss V = 2*v(rf_in)*(0.1 + 0.9*v(gate)/1.2)", "Rx x rf_out 50"]
    simulation = run_deck("settle.sp", tmp_path, body)
    assert simulation.returncode == 0, simulation.stdout[-2000:]
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == [pytest.approx(1.5 * math.log(0.9 / (1 - 10 ** (-0.1 / 20))), abs=0.7)]
    assert re.search(r"^\| 0 to 31 \| 61\.00 \| 60\.0 \| 0\.00 \|$", result.stdout, re.M)
