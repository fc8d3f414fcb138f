import cmath
import math

POINTS = 41
FREQUENCY = [0.5e9 + 2e9 * point / (POINTS - 1) for point in range(POINTS)]
CODES = range(32)
BITS_DB = (1, 2, 4, 8, 16)
SPARAM_NAMES = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")
AC_NAMES = ("in_driven_rf_in", "in_driven_rf_out", "out_driven_rf_in", "out_driven_rf_out")


def nominal_db(code):
    return sum(bit for index, bit in enumerate(BITS_DB) if code >> index & 1)


def phasor(db, degrees):
    return 10 ** (db / 20) * cmath.exp(1j * math.radians(degrees))


def write_columns(path, names, columns):
    header = ["frequency"] + [name for name in names for part in ("real", "imag")]
    lines = [" ".join(f"{field:<15}" for field in header)]
    for point, frequency in enumerate(FREQUENCY):
        fields = [frequency]
        for name in names:
            fields += [columns[name][point].real, columns[name][point].imag]
        lines.append(" " + " ".join(f"{field: .8e}" for field in fields) + " ")
    path.write_text("\n".join(lines) + "\n")


class Block:
    """An attenuator with exact steps, flat match and a linear phase, for tests to spoil."""

    def __init__(self):
        def every_code(value):
            return {code: [value(code, point) for point in range(POINTS)] for code in CODES}

        self.gain_db = every_code(lambda code, point: -2.0 - nominal_db(code))
        self.phase_deg = every_code(lambda code, point: -5.0 - 30.0 * point / (POINTS - 1))
        self.return_in_db = every_code(lambda code, point: 20.0)
        self.return_out_db = every_code(lambda code, point: 22.0)
        self.enable_low_gain_db = [-11.0] * POINTS

    def sparam(self, code):
        through = [phasor(gain, phase) for gain, phase in zip(self.gain_db[code], self.phase_deg[code])]
        return {
            "S_1_1": [phasor(-loss, 40.0) for loss in self.return_in_db[code]],
            "S_2_1": through,
            "S_1_2": list(through),
            "S_2_2": [phasor(-loss, -60.0) for loss in self.return_out_db[code]],
        }

    def write_sparam(self, folder):
        for code in CODES:
            write_columns(folder / f"sparam_code_{code}.txt", SPARAM_NAMES, self.sparam(code))
        enable_low = {name: [phasor(gain, 0.0) for gain in self.enable_low_gain_db] for name in SPARAM_NAMES}
        write_columns(folder / "sparam_enable_low.txt", SPARAM_NAMES, enable_low)

    def write_ac_ports(self, folder):
        # a 1 V source behind 50 ohm puts (1 + S_jj) / 2 on its own port and S_ij / 2 on the other
        for code in CODES:
            s = self.sparam(code)
            columns = {
                "in_driven_rf_in": [(1 + value) / 2 for value in s["S_1_1"]],
                "in_driven_rf_out": [value / 2 for value in s["S_2_1"]],
                "out_driven_rf_in": [value / 2 for value in s["S_1_2"]],
                "out_driven_rf_out": [(1 + value) / 2 for value in s["S_2_2"]],
            }
            write_columns(folder / f"ac_ports_code_{code}.txt", AC_NAMES, columns)


def damage(path, damage_kind):
    """Spoils a wrdata file: truncated, garbled or NaN on its third line."""
    lines = path.read_text().split("\n")
    if damage_kind == "truncated":
        lines[2] = lines[2][: len(lines[2]) // 2]
    elif damage_kind in ("garbled", "nan"):
        fields = lines[2].split()
        fields[3] = "1.2.3e-01" if damage_kind == "garbled" else "nan"
        lines[2] = " ".join(fields)
    elif damage_kind == "cut short":
        lines = lines[:20]
    else:
        raise ValueError(damage_kind)
    path.write_text("\n".join(lines))
