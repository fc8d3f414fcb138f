"""The sparam bench held to ac_ports, reduced to S by scikit-rf."""

import math
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from sparam_figures import CODES, BadData, code_file, read_sweep  # noqa: E402

MAGNITUDE_DB = 0.05
PHASE_DEG = 0.5
Z0 = 50.0
AC_NAMES = ("in_driven_rf_in", "in_driven_rf_out", "out_driven_rf_in", "out_driven_rf_out")


def ac_file(code):
    return f"ac_ports_code_{code}.txt"


def network_from_sparam(sweep):
    s = np.array([[sweep["S_1_1"], sweep["S_1_2"]],
                  [sweep["S_2_1"], sweep["S_2_2"]]]).transpose(2, 0, 1)
    return skrf.Network(frequency=skrf.Frequency.from_f(sweep.frequency, unit="hz"), s=s, z0=Z0)


def network_from_ac(sweep):
    """Port voltages of both drives give Z, which scikit-rf turns into S."""
    # columns are the drives, each a 1 V source behind Z0 at its own port
    voltage = np.array([[sweep["in_driven_rf_in"], sweep["out_driven_rf_in"]],
                        [sweep["in_driven_rf_out"], sweep["out_driven_rf_out"]]]).transpose(2, 0, 1)
    current = (np.eye(2) - voltage) / Z0
    try:
        z = voltage @ np.linalg.inv(current)
    except np.linalg.LinAlgError:
        raise BadData(f"{sweep.path}: the port currents give no impedance matrix")
    return skrf.Network.from_z(z, frequency=skrf.Frequency.from_f(sweep.frequency, unit="hz"), z0=Z0)


class Worst:
    def __init__(self):
        self.value = -math.inf
        self.where = None

    def offer(self, value, where):
        if value > self.value:
            self.value = value
            self.where = where


def compare(sparam_folder, ac_folder):
    magnitude = Worst()
    phase = Worst()
    for code in CODES:
        direct = read_sweep(Path(sparam_folder) / code_file(code))
        driven = read_sweep(Path(ac_folder) / ac_file(code), names=AC_NAMES)
        if any(not math.isclose(one, other, rel_tol=1e-9)
               for one, other in zip(direct.frequency, driven.frequency)):
            raise BadData(f"{driven.path}: frequencies differ from {direct.path}")

        expected = network_from_sparam(direct).s
        reduced = network_from_ac(driven).s
        if not np.all(np.isfinite(reduced)):
            raise BadData(f"{driven.path}: scikit-rf gave S that is not finite")
        if np.any(expected == 0) or np.any(reduced == 0):
            raise BadData(f"code {code}: an S-parameter is exactly zero")

        magnitude_difference = np.abs(20 * np.log10(np.abs(reduced) / np.abs(expected)))
        phase_difference = np.abs(np.degrees(np.angle(reduced / expected)))
        for point, frequency in enumerate(direct.frequency):
            for row in range(2):
                for column in range(2):
                    where = (code, frequency, f"S_{row + 1}_{column + 1}")
                    magnitude.offer(magnitude_difference[point, row, column], where)
                    phase.offer(phase_difference[point, row, column], where)
    return magnitude, phase


def describe(worst, unit):
    code, frequency, name = worst.where
    return f"{worst.value:.3g} {unit} at code {code}, {frequency / 1e9:.3f} GHz, {name}"


def main(arguments):
    if len(arguments) != 2:
        print("usage: sparam_agreement.py SPARAM_RUN AC_PORTS_RUN", file=sys.stderr)
        return 2

    try:
        magnitude, phase = compare(*arguments)
    except BadData as error:
        print(f"sparam_agreement: {error}", file=sys.stderr)
        return 1

    failed = False
    for worst, limit, unit in ((magnitude, MAGNITUDE_DB, "dB"), (phase, PHASE_DEG, "deg")):
        verdict = "within" if worst.value <= limit else "over"
        failed |= worst.value > limit
        print(f"worst {unit} difference {describe(worst, unit)}, {verdict} {limit} {unit}")
    print("sparam agreement:", "FAIL" if failed else "pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
