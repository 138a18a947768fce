#!/usr/bin/env python3
"""Draws the datasheet's trim and block current plots from the runs of make datasheet_runs, and prints their tables."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir.decks import TRIM_BITS  # noqa: E402
from giabandpassfir.measure import log_values  # noqa: E402

CORNERS = ["tt_27c_1v80", "ss_0c_1v62", "ff_70c_1v98"]
TOP_CODE = 2 ** TRIM_BITS - 1
BLOCKS = ["bias", "resonator", "comparator", "register", "tap_drivers"]
LABELS = {"bias": "bias", "resonator": "resonator", "comparator": "comparator", "register": "register",
          "tap_drivers": "tap drivers"}
ROWS = {"bias": "Bias", "resonator": "Resonator", "ota1": "OTA1, in the resonator", "ota2": "OTA2, in the resonator",
        "comparator": "Comparator", "register": "Tap register", "tap_drivers": "Tap drivers (eight)",
        "idd": "VDD supply", "unaccounted": "Supply less the five blocks", "vrefp": "Into VREFP",
        "vrefn": "Into VREFN"}


def read_figures(folder):
    """{name: value} printed by one command bench in its run folder."""
    log = Path(folder) / "command.log"
    if not log.exists():
        raise FileNotFoundError(f"{log} does not exist")
    values = log_values(log.read_text(errors="replace"), str(log))
    if not values:
        raise ValueError(f"{log} holds no figure")
    return values


def trim_curve(values):
    """Codes in order with the f0 (kHz) and Q that the trim sweep printed for each."""
    codes = sorted(int(code) for code in re.findall(r"f0_code(\d+)_khz", " ".join(values)))
    if len(codes) < 2:
        raise ValueError("fewer than two trim codes were printed")
    if codes[0] != 0 or codes[-1] != TOP_CODE:
        raise ValueError(f"the sweep runs from code {codes[0]} to {codes[-1]}, not 0 to {TOP_CODE}")
    missing = [code for code in codes if f"q_code{code}" not in values]
    if missing:
        raise ValueError(f"no Q printed for codes {missing}")
    f0 = [values[f"f0_code{code}_khz"] for code in codes]
    if any(later >= earlier for earlier, later in zip(f0, f0[1:])):
        raise ValueError("f0 does not fall with the code")
    return codes, f0, [values[f"q_code{code}"] for code in codes]


def block_table(values):
    """{row: current in uA} of the block current run, in the order of ROWS."""
    missing = [row for row in ROWS if f"{row}_ua" not in values]
    if missing:
        raise ValueError(f"the block current run printed no {missing}")
    return {row: values[f"{row}_ua"] for row in ROWS}


def run_label(folder):
    stamp = Path(folder) / "run.txt"
    if not stamp.exists():
        raise FileNotFoundError(f"{stamp} does not exist; make datasheet_runs writes it")
    return stamp.read_text().strip()


def plot_trim(curves, label, output):
    figure, axis = plt.subplots(figsize=(5, 3), dpi=90)
    for corner, (codes, f0, _) in curves.items():
        axis.plot(codes, f0, marker=".", linewidth=0.8, label=corner)
    axis.axhline(250, color="0.5", linewidth=0.6)
    axis.set_xlim(0, TOP_CODE)
    axis.set_xlabel("trim code")
    axis.set_ylabel("f0 (kHz)")
    axis.set_title(f"f0 at 27 °C, 1.8 V, extracted array ({label})", fontsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def plot_currents(tables, label, output):
    figure, axis = plt.subplots(figsize=(5, 2.8), dpi=90)
    width = 0.8 / len(tables)
    for index, (corner, row) in enumerate(tables.items()):
        axis.bar([position + (index - 1) * width for position in range(len(BLOCKS))], [row[block] for block in BLOCKS],
                 width, label=corner)
    axis.set_xticks(range(len(BLOCKS)), [LABELS[block] for block in BLOCKS], fontsize=7)
    axis.set_ylabel("average current (µA)")
    axis.set_title(f"VDD current by block, extracted array ({label})", fontsize=7)
    axis.grid(axis="y", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the --out folder of make datasheet_runs")
    parser.add_argument("plots", help="folder for the PNG files")
    args = parser.parse_args()
    runs, plots = Path(args.runs), Path(args.plots)
    label = run_label(runs)

    curves = {corner: trim_curve(read_figures(runs / "spec/trim_sweep" / corner)) for corner in CORNERS}
    tables = {corner: block_table(read_figures(runs / "spec/block_current" / corner)) for corner in CORNERS}
    plot_trim(curves, label, plots / "trim_f0.png")
    plot_currents(tables, label, plots / "block_current.png")

    codes = curves[CORNERS[0]][0]
    if any(curve[0] != codes for curve in curves.values()):
        raise ValueError("the corners were swept over different codes")
    rows = [[code, *(f"{curves[corner][1][i]:.2f}" for corner in CORNERS),
             *(f"{curves[corner][2][i]:.0f}" for corner in CORNERS)] for i, code in enumerate(codes)]
    print(list_table(["Code", *(f"f0 {corner} (kHz)" for corner in CORNERS), *(f"Q {corner}" for corner in CORNERS)],
                     rows))
    print()
    rows = [[name, *(f"{tables[corner][row]:.2f}" for corner in CORNERS)] for row, name in ROWS.items()]
    print(list_table(["Block", *(f"{corner} (µA)" for corner in CORNERS)], rows))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet_plots: {error}")
