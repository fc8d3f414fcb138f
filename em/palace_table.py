"""The port inductor's EM table from the S-parameters of the two Palace runs."""

import argparse
import cmath
import json
import math
import os
import sys

COLUMNS = ["frequency_ghz", "series_l_nh", "series_r_ohm", "series_q",
           "shunt_la_c_ff", "shunt_la_r_ohm", "shunt_lb_c_ff", "shunt_lb_r_ohm"]
# a solved two-port is reciprocal to far better than this
RECIPROCITY_LIMIT = 1e-4
FREQUENCY_TOLERANCE_GHZ = 1e-6


class TableError(Exception):
    pass


def read_s(run_dir, ports):
    """{frequency_ghz: {(i, j): S_ij}} from RUN_DIR/postpro/port-S.csv."""
    path = os.path.join(run_dir, "postpro", "port-S.csv")
    if not os.path.isfile(path):
        raise TableError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    if not text.endswith("\n"):
        raise TableError(f"{path}: truncated (no newline at the end)")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty")
    header = [field.strip() for field in lines[0].split(",")]
    if header[0] != "f (GHz)":
        raise TableError(f"{path}: first column is '{header[0]}', not 'f (GHz)'")
    columns = {}
    for i in range(1, ports + 1):
        for j in range(1, ports + 1):
            names = (f"|S[{i}][{j}]| (dB)", f"arg(S[{i}][{j}]) (deg.)")
            for name in names:
                if name not in header:
                    raise TableError(f"{path}: no column '{name}'")
            columns[(i, j)] = tuple(header.index(name) for name in names)

    result = {}
    for number, line in enumerate(lines[1:], 2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: a field is not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: a field is not finite: {line.strip()}")
        frequency = values[0]
        if any(abs(frequency - seen) < FREQUENCY_TOLERANCE_GHZ for seen in result):
            raise TableError(f"{path}:{number}: {frequency} GHz appears twice")
        result[frequency] = {key: 10 ** (values[db] / 20) * cmath.exp(1j * math.radians(values[degrees]))
                             for key, (db, degrees) in columns.items()}
    return path, result


def at(rows, frequency, path):
    for seen, value in rows.items():
        if abs(seen - frequency) < FREQUENCY_TOLERANCE_GHZ:
            return value
    raise TableError(f"{path}: no row at {frequency} GHz")


def palace_run(run_dir):
    path = os.path.join(run_dir, "postpro", "palace.json")
    try:
        with open(path) as handle:
            data = json.load(handle)
        return data["GitTag"], data["Problem"]["MPISize"], data["Problem"]["MeshElements"], \
            data["Problem"]["DegreesOfFreedom"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: no Palace version and problem size ({error})")


def two_port_y(s, port_ohm):
    # Y = (I - S)(I + S)^-1 / Z0 for two ports of equal reference impedance
    s11, s12, s21, s22 = s[(1, 1)], s[(1, 2)], s[(2, 1)], s[(2, 2)]
    a11, a12, a21, a22 = 1 - s11, -s12, -s21, 1 - s22
    b11, b12, b21, b22 = 1 + s11, s12, s21, 1 + s22
    determinant = b11 * b22 - b12 * b21
    i11, i12, i21, i22 = b22 / determinant, -b12 / determinant, -b21 / determinant, b11 / determinant
    return ((a11 * i11 + a12 * i21) / port_ohm, (a11 * i12 + a12 * i22) / port_ohm,
            (a21 * i11 + a22 * i21) / port_ohm, (a21 * i12 + a22 * i22) / port_ohm)


def rows(one_port_dir, two_port_dir, frequencies, port_ohm):
    one_path, one_port = read_s(one_port_dir, 1)
    two_path, two_port = read_s(two_port_dir, 2)
    for path, data in ((one_path, one_port), (two_path, two_port)):
        if len(data) != len(frequencies):
            raise TableError(f"{path}: {len(data)} frequencies, expected {len(frequencies)}")

    table = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency * 1e9
        s11 = at(one_port, frequency, one_path)[(1, 1)]
        if s11 == 1:
            raise TableError(f"{one_path}: S11 = 1 at {frequency} GHz, an open port")
        z = port_ohm * (1 + s11) / (1 - s11)
        inductance, resistance = z.imag / omega, z.real
        if inductance <= 0 or resistance <= 0:
            raise TableError(f"{one_path}: Z = {z:.6g} ohm at {frequency} GHz is not a lossy inductor")

        s = at(two_port, frequency, two_path)
        if abs(s[(1, 2)] - s[(2, 1)]) > RECIPROCITY_LIMIT:
            raise TableError(f"{two_path}: S12 and S21 differ by {abs(s[(1, 2)] - s[(2, 1)]):.3g} "
                             f"at {frequency} GHz, more than {RECIPROCITY_LIMIT}")
        y11, y12, y21, y22 = two_port_y(s, port_ohm)
        mutual = (y12 + y21) / 2
        row = [frequency, inductance * 1e9, resistance, omega * inductance / resistance]
        for name, shunt in (("LA", y11 + mutual), ("LB", y22 + mutual)):
            if shunt.imag <= 0 or shunt.real <= 0:
                raise TableError(f"{two_path}: the shunt admittance at {name} is {shunt:.6g} S at {frequency} GHz, "
                                 "not a lossy capacitance (are the ports' senses opposite?)")
            row += [shunt.imag / omega * 1e15, 1 / shunt.real]
        table.append(row)
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("one_port_dir")
    parser.add_argument("two_port_dir")
    parser.add_argument("out")
    parser.add_argument("--freqs-ghz", type=float, nargs="+", required=True)
    parser.add_argument("--port-ohm", type=float, required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spiral", required=True, help="the drawn spiral as 'w W s S d D nr_r N' in um")
    args = parser.parse_args()

    spiral = args.spiral.split()
    if len(spiral) != 8 or spiral[0::2] != ["w", "s", "d", "nr_r"]:
        sys.exit(f"palace_table: --spiral '{args.spiral}' is not 'w W s S d D nr_r N'")
    try:
        [float(value) for value in spiral[1::2]]
    except ValueError:
        sys.exit(f"palace_table: --spiral '{args.spiral}' holds a value that is not a number")

    try:
        table = rows(args.one_port_dir, args.two_port_dir, args.freqs_ghz, args.port_ohm)
        runs = [palace_run(run_dir) for run_dir in (args.one_port_dir, args.two_port_dir)]
    except TableError as error:
        sys.exit(f"palace_table: {error}")

    version, ranks, elements, unknowns = runs[0]
    first = (f"# generated by em/palace_table.py (make em) from Palace {version} on {args.gds}: "
             f"one-port {args.one_port_dir} and two-port {args.two_port_dir}, {ranks} ranks, "
             f"{elements} tetrahedra, {unknowns} unknowns, ports {args.port_ohm:g} ohm")
    costs = []
    for name, run_dir in (("one-port", args.one_port_dir), ("two-port", args.two_port_dir)):
        try:
            with open(os.path.join(run_dir, "run.json")) as handle:
                summary = json.load(handle)
            costs.append(f"{name} {summary['wall_s']:.0f} s and {summary['ranks_pss_sum_peak_kb'] / 2**20:.1f} GiB "
                         f"over its ranks")
        except (OSError, ValueError, KeyError) as error:
            sys.exit(f"palace_table: {run_dir}/run.json has no wall time or memory ({error})")
    formats = ["{:.3f}", "{:.5f}", "{:.5f}", "{:.3f}", "{:.4f}", "{:.1f}", "{:.4f}", "{:.1f}"]
    lines = [first, f"# spiral {' '.join(spiral)}", f"# runs: {'; '.join(costs)}", "\t".join(COLUMNS)]
    lines += ["\t".join(form.format(value) for form, value in zip(formats, row)) for row in table]
    partial = args.out + ".partial"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, args.out)
    print(f"palace_table: wrote {args.out}")


if __name__ == "__main__":
    main()
