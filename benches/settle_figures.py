"""Settling of the settle bench: the output envelope after each control edge."""

import cmath
import math
import os
import sys
from pathlib import Path

from wrdata import BadData, read_columns

WAVE_FILE = "settle_wave.txt"
TONE_FILE = "settle_tone.txt"
CONTROLS = ("v(code_0)", "v(code_1)", "v(code_2)", "v(code_3)", "v(code_4)", "v(enable)")
HEADER = ("time", "v(rf_out)") + CONTROLS
BAND_DB = 0.1
SAMPLES = 32

# the final value is the mean envelope over the last HOLD_NS before the next
# edge, and the envelope must stay in the band over that span
HOLD_NS = 5.0

# the control ramp is 100 ps wide; periods that reach into the next ramp or
# touch the edge being measured on its far side are left out
GUARD_NS = 0.1
MERGE_NS = 1.0

# steps the specification names, and the least window each must have
MEASURED = ("enable rising at 0", "0 to 31", "enable rising at 31", "31 to 0", "15 to 16", "16 to 15")
MEASURED_WINDOW_NS = 59.0


def read_wave(path):
    """wrdata with one scale: time, output and the control lines."""
    columns = {name: [] for name in HEADER}
    for values in read_columns(path, HEADER):
        for name, value in zip(HEADER, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BadData(f"{path}: time does not rise")
    return columns


def read_tone(path):
    path = Path(path)
    try:
        fields = path.read_text().split()
    except FileNotFoundError:
        raise BadData(f"{path} is missing")
    if len(fields) != 2 or fields[0] != "tone_hz":
        raise BadData(f"{path}: not a single line 'tone_hz VALUE'")
    try:
        tone = float(fields[1])
    except ValueError:
        raise BadData(f"{path}: the tone is not a number")
    if not math.isfinite(tone) or tone <= 0:
        raise BadData(f"{path}: the tone is {tone:g} Hz")
    return tone


def sample(time, values, at):
    """Linear interpolation at one instant inside the record."""
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def envelope(time, output, tone):
    """Amplitude of the tone in each whole period from t = 0: (start, end, dB)."""
    period = 1.0 / tone
    count = int((time[-1] - time[0]) / period + 1e-9)
    first = math.ceil(time[0] / period - 1e-9)
    periods = []
    for index in range(first, first + count):
        start = index * period
        if start + period > time[-1] + 1e-15:
            break
        total = 0j
        for point in range(SAMPLES):
            at = start + point * period / SAMPLES
            total += sample(time, output, at) * cmath.exp(-2j * math.pi * point / SAMPLES)
        amplitude = 2 * abs(total) / SAMPLES
        if amplitude == 0:
            raise BadData(f"the output has no tone in the period from {start * 1e9:.3f} ns")
        periods.append((start, start + period, 20 * math.log10(amplitude)))
    if not periods:
        raise BadData("the record is shorter than one period of the tone")
    return periods


def edges(columns):
    """Control edges: half-supply crossings, merged when within MERGE_NS."""
    time = columns["time"]
    high = max(max(columns[name]) for name in CONTROLS)
    if high <= 0:
        raise BadData("the control lines never rise")
    half = high / 2
    crossings = []
    for name in CONTROLS:
        values = columns[name]
        for index in range(1, len(time)):
            before, after = values[index - 1] - half, values[index] - half
            if (before < 0) != (after < 0):
                fraction = before / (before - after)
                crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    crossings.sort()
    merged = []
    for at in crossings:
        if merged and at - merged[-1] < MERGE_NS * 1e-9:
            continue
        merged.append(at)
    if not merged:
        raise BadData("the control lines never change")
    return merged, half


def state(columns, at, half):
    """Enable and code at one instant."""
    time = columns["time"]
    levels = [sample(time, columns[name], at) > half for name in CONTROLS]
    code = sum(1 << bit for bit, level in enumerate(levels[:-1]) if level)
    return levels[-1], code


def label(before, after):
    if before[0] and after[0]:
        return f"{before[1]} to {after[1]}"
    if after[0]:
        return f"enable rising at {after[1]}"
    if before[0]:
        return f"enable falling at {before[1]}"
    return f"enable low, {before[1]} to {after[1]}"


def settling(periods, edge, window_end):
    """Time in s after edge at which the envelope last leaves the band, or BadData."""
    usable = [period for period in periods if period[1] > edge and period[1] <= window_end - GUARD_NS * 1e-9]
    hold_start = window_end - GUARD_NS * 1e-9 - HOLD_NS * 1e-9
    held = [period for period in usable if period[0] >= hold_start]
    if not held:
        raise BadData(f"the window after {edge * 1e9:.2f} ns holds no whole period for the final value")
    final = sum(period[2] for period in held) / len(held)
    outside = [period for period in usable if abs(period[2] - final) > BAND_DB]
    if not outside:
        return 0.0
    last = outside[-1]
    if last[1] > hold_start:
        raise BadData(f"the step at {edge * 1e9:.2f} ns has not settled: the envelope is outside "
                      f"{BAND_DB} dB of its final value within {HOLD_NS} ns of the next edge")
    return last[1] - edge


def steps(columns, tone):
    """Every edge with its label, window and settling time in ns."""
    times, half = edges(columns)
    periods = envelope(columns["time"], columns["v(rf_out)"], tone)
    end = columns["time"][-1]
    rows = []
    for index, edge in enumerate(times):
        window_end = times[index + 1] if index + 1 < len(times) else end
        before = state(columns, max(columns["time"][0], edge - 0.5e-9), half)
        after = state(columns, min(end, edge + 0.5e-9), half)
        rows.append({
            "label": label(before, after),
            "edge_ns": edge * 1e9,
            "window_ns": (window_end - edge) * 1e9,
            "settling_ns": settling(periods, edge, window_end) * 1e9,
        })
    return rows


def figures(rows):
    """The greatest settling over the measured steps; every one must be there."""
    found = [row["label"] for row in rows]
    for name in MEASURED:
        if found.count(name) != 1:
            raise BadData(f"step '{name}' is found {found.count(name)} times, not once")
    for row in rows:
        if row["label"] in MEASURED and row["window_ns"] < MEASURED_WINDOW_NS:
            raise BadData(f"step '{row['label']}' has {row['window_ns']:.1f} ns before the next edge, "
                          f"under {MEASURED_WINDOW_NS} ns")
    return max(row["settling_ns"] for row in rows if row["label"] in MEASURED)


def main(arguments):
    if len(arguments) > 1:
        print("usage: settle_figures.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle_figures: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        tone = read_tone(Path(folder) / TONE_FILE)
        rows = steps(read_wave(Path(folder) / WAVE_FILE), tone)
        greatest = figures(rows)
    except BadData as error:
        print(f"settle_figures: {error}", file=sys.stderr)
        return 1

    print("| Step | Edge (ns) | Window (ns) | Settling (ns) |")
    print("| --- | --- | --- | --- |")
    for row in rows:
        kind = "" if row["label"] in MEASURED else " (set-up)"
        print(f"| {row['label']}{kind} | {row['edge_ns']:.2f} | {row['window_ns']:.1f} | {row['settling_ns']:.2f} |")
    print(f"settling_ns = {greatest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
