"""The top cell's allowance scanned against the extracted block with port spirals.

    python benches/top_cell_scan.py DESIGN DEVICES PARAMS SPARAM_FOLDER > build/top_cell_scan.md

Our own extracted netlist of the block keeps Magic's net names, so the shunt
arms' vss pieces that benches/top_cell_study.py reads are not named there. The
scan instead runs the tool's drawn prediction (tool/gomatt predict-drawn) for a
grid of extraction_pf and vss_return_ohm and holds each to the sparam bench on
the extracted block at typical (SPARAM_FOLDER, as make prediction leaves it),
with the limits of checks/prediction.py. The pair with the least worst ratio of
difference to limit is the fit.
"""

import subprocess
import sys
import tempfile
from itertools import product
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "checks"))
sys.path.insert(0, str(ROOT / "benches"))
from prediction import EXTRACTED_LIMITS, compare, read_prediction, worst  # noqa: E402
from sparam_figures import CODES, BadData, code_file, read_sweep  # noqa: E402

EXTRACTION_PF = (0.06, 0.08, 0.10, 0.12, 0.14)
VSS_RETURN_OHM = (0.0, 0.02, 0.04, 0.06)
FIGURES = ("insertion_loss", "input_return_loss", "output_return_loss", "state_error", "phase_spread")


def design_with(text, extraction, ret, path):
    lines = []
    found = set()
    for line in text.splitlines():
        if line.startswith("set extraction_pf "):
            line, _ = f"set extraction_pf {extraction}", found.add("extraction_pf")
        elif line.startswith("set vss_return_ohm "):
            line, _ = f"set vss_return_ohm {ret}", found.add("vss_return_ohm")
        lines.append(line)
    if found != {"extraction_pf", "vss_return_ohm"}:
        raise SystemExit(f"top_cell_scan: the design lacks {sorted({'extraction_pf', 'vss_return_ohm'} - found)}")
    path.write_text("\n".join(lines) + "\n")


def main(arguments):
    if len(arguments) != 4:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    design, devices, params, folder = arguments
    try:
        text = Path(design).read_text()
    except OSError as error:
        raise SystemExit(f"top_cell_scan: {design} cannot be read ({error.strerror})")
    design_with(text, 0.0, 0.0, Path(tempfile.gettempdir()) / "top_cell_scan_check.tcl")
    try:
        codes = [read_sweep(Path(folder) / code_file(code)) for code in CODES]
    except BadData as error:
        raise SystemExit(f"top_cell_scan: {error}")
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        for extraction, ret in product(EXTRACTION_PF, VSS_RETURN_OHM):
            trial = Path(scratch) / f"design_{extraction}_{ret}.tcl"
            table_path = Path(scratch) / f"drawn_{extraction}_{ret}.tsv"
            design_with(text, extraction, ret, trial)
            run = subprocess.run(["tclsh", str(ROOT / "tool" / "gomatt"), "predict-drawn", str(trial), devices, params,
                                  str(table_path)], capture_output=True, text=True)
            if run.returncode != 0:
                raise SystemExit(f"top_cell_scan: predict-drawn failed at {extraction} pF, {ret} ohm: {run.stderr.strip()}")
            compared, _ = compare(read_prediction(table_path), codes, EXTRACTED_LIMITS)
            differences = {figure: worst(compared, figure)["difference"] for figure in FIGURES}
            ratio = max(abs(row["difference"]) / row["limit"] for row in compared)
            rows.append((ratio, extraction, ret, differences))

    best = min(rows, key=lambda row: row[0])
    lines = ["| extraction_pf | vss_return_ohm | Insertion loss (dB) | Input return loss (dB) | "
             "Output return loss (dB) | State error (dB) | Phase spread (deg) | Worst share of its limit |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for ratio, extraction, ret, differences in rows:
        cells = " | ".join(f"{differences[figure]:+.2f}" for figure in FIGURES)
        lines.append(f"| {extraction} | {ret} | {cells} | {ratio:.2f} |")
    lines += ["", f"Fit: extraction_pf {best[1]} pF and vss_return_ohm {best[2]} ohm, whose worst difference is "
              f"{best[0]:.2f} of its limit. Each difference is the extracted block less the tool, at its worst over "
              "the band (and over the codes for the state error)."]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
