"""Figures of the sparam bench, from the S-parameters it writes in its run folder."""

import cmath
import math
import os
import sys
from pathlib import Path

from wrdata import BadData, read_columns

BITS_DB = (1, 2, 4, 8, 16)
CODES = range(2 ** len(BITS_DB))
POINTS = 41
BAND_HZ = (0.5e9, 2.5e9)
NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
ENABLE_LOW_FILE = "sparam_enable_low.txt"


class Sweep:
    def __init__(self, path, frequency, parameters):
        self.path = path
        self.frequency = frequency
        self.parameters = parameters

    def __getitem__(self, name):
        return self.parameters[name]


def code_file(code):
    return f"sparam_code_{code}.txt"


def nominal_db(code):
    return sum(bit for index, bit in enumerate(BITS_DB) if code >> index & 1)


def read_sweep(path, names=NAMES):
    """One wrdata file: frequency, then real and imaginary columns of each name."""
    path = Path(path)
    header = ["frequency"] + [name for name in names for part in ("real", "imag")]
    frequency = []
    parameters = {name: [] for name in names}
    for values in read_columns(path, header):
        frequency.append(values[0])
        for index, name in enumerate(names):
            parameters[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))

    check_band(path, frequency)
    return Sweep(path, frequency, parameters)


def check_band(path, frequency):
    if len(frequency) != POINTS:
        raise BadData(f"{path}: {len(frequency)} frequencies, not {POINTS}")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise BadData(f"{path}: frequencies do not rise")
    for edge, wanted in zip((frequency[0], frequency[-1]), BAND_HZ):
        if not math.isclose(edge, wanted, rel_tol=1e-6):
            raise BadData(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"not {BAND_HZ[0]:g} to {BAND_HZ[1]:g} Hz")


def read_run(folder):
    folder = Path(folder)
    codes = [read_sweep(folder / code_file(code)) for code in CODES]
    enable_low = read_sweep(folder / ENABLE_LOW_FILE)
    for sweep in codes[1:] + [enable_low]:
        if any(not math.isclose(mine, reference, rel_tol=1e-9)
               for mine, reference in zip(sweep.frequency, codes[0].frequency)):
            raise BadData(f"{sweep.path}: frequencies differ from {codes[0].path}")
    return codes, enable_low


def db(value, what):
    if value == 0:
        raise BadData(f"{what} is exactly zero")
    return 20 * math.log10(abs(value))


def unwrap_degrees(phases):
    unwrapped = [phases[0]]
    for phase in phases[1:]:
        step = phase - unwrapped[-1]
        unwrapped.append(unwrapped[-1] + step - 360 * round(step / 360))
    return unwrapped


def figures(codes, enable_low):
    points = range(len(codes[0].frequency))

    def gain(sweep, name, point):
        return db(sweep[name][point], f"{sweep.path}: {name} at {sweep.frequency[point]:g} Hz")

    reference = [gain(codes[0], "S_2_1", point) for point in points]
    insertion_loss = max(-value for value in reference)

    input_return_loss = min(-gain(sweep, "S_1_1", point) for sweep in codes for point in points)
    output_return_loss = min(-gain(sweep, "S_2_2", point) for sweep in codes for point in points)

    # attenuation relative to code 0, less the bits set
    errors = {code: [reference[point] - gain(codes[code], "S_2_1", point) - nominal_db(code)
                     for point in points]
              for code in CODES if code != 0}
    state_error = max(abs(error) for row in errors.values() for error in row)
    state_error_rms = max(math.sqrt(sum(errors[code][point] ** 2 for code in errors) / len(errors))
                          for point in points)

    # The phase relative to code 0 sits near zero at the low end of the band,
    # so each code's is unwrapped along frequency from there.
    relative = [unwrap_degrees([math.degrees(cmath.phase(sweep["S_2_1"][point] / codes[0]["S_2_1"][point]))
                                for point in points])
                for sweep in codes]
    phase_spread = max(max(row[point] for row in relative) - min(row[point] for row in relative)
                       for point in points)

    enable_low_transmission = max(gain(enable_low, "S_2_1", point) for point in points)

    return {
        "insertion_loss_db": insertion_loss,
        "input_return_loss_db": input_return_loss,
        "output_return_loss_db": output_return_loss,
        "state_error_db": state_error,
        "state_error_rms_db": state_error_rms,
        "phase_spread_deg": phase_spread,
        "enable_low_transmission_db": enable_low_transmission,
    }


def main(arguments):
    if len(arguments) > 1:
        print("usage: sparam_figures.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam_figures: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        values = figures(*read_run(folder))
    except BadData as error:
        print(f"sparam_figures: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
