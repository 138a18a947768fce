#!/usr/bin/env python3
"""Long transistor runs of the modulator beside the real-number model at the same corner and input.

Writes reStructuredText on standard output from the run folders of `make long` and
the parameters.json that the model bench wrote at each corner.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import model, tonefit  # noqa: E402
from giabandpassfir.spectrum import dbfs  # noqa: E402
from giabandpassfir.decks import PERIOD, RESET_CYCLES, TONE  # noqa: E402

SETTLE_CYCLES = 48
# consecutive windows of the record's length in one longer model run, for the spread of a short window
WINDOWS = 16
BAND = (248050.0, 251950.0)


def printed(log, name):
    found = re.findall(rf"(?m)^{name} = (\S+)$", log)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    return float(found[0])


def corner_row(run, parameters, scratch):
    log = (run / "command.log").read_text()
    record = int(printed(log, "record_cycles"))
    bits = np.loadtxt(run / "dout_bits.txt")
    if bits.shape != (record,) or not np.all(np.abs(bits) == 1):
        raise ValueError(f"{run}: dout_bits.txt does not hold {record} bits of +-1")
    instants = (RESET_CYCLES + SETTLE_CYCLES) * PERIOD + PERIOD * np.arange(record)

    # DOUT read at a rising edge holds the decision of the edge before, and the source is a sine
    tone = model.Tone(amplitude=10 ** (-6 / 20), frequency=TONE * PERIOD, phase=-math.pi / 2)
    longer = model.run(SETTLE_CYCLES + WINDOWS * record, parameters, tone, scratch)
    windows = [tonefit.fitted_sndr_db(longer[SETTLE_CYCLES - 1 + index * record:SETTLE_CYCLES - 1 + (index + 1) * record],
                                      instants + index * record * PERIOD, TONE, BAND)
               for index in range(WINDOWS)]
    modelled = longer[SETTLE_CYCLES - 1:SETTLE_CYCLES - 1 + record]
    long_record, _ = model.worst_sndr(parameters, folder=scratch)
    amplitude, _ = tonefit.fit_tone(bits, instants, TONE)
    model_amplitude, _ = tonefit.fit_tone(modelled, instants, TONE)
    return {
        "bits": bits,
        "modelled": modelled,
        "record": record,
        "transistor_sndr": tonefit.fitted_sndr_db(bits, instants, TONE, BAND),
        "model_sndr": tonefit.fitted_sndr_db(modelled, instants, TONE, BAND),
        "model_long_sndr": long_record,
        "model_windows": (min(windows), max(windows)),
        "transistor_amplitude": amplitude,
        "model_amplitude": model_amplitude,
        "tone_error_db": printed(log, "tone_error_db"),
        "ota_margin_v": printed(log, "ota_margin_v"),
        "feedback_errors": int(printed(log, "feedback_errors")),
    }


def plot(rows, output):
    """Spectra of the transistor record and of the model on the same window, a panel for each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(rows), 1, figsize=(6, 2.6 * len(rows)), dpi=100, squeeze=False)
    for axis, (corner, row) in zip(axes[:, 0], rows):
        frequency = np.fft.rfftfreq(row["record"], PERIOD)
        for bits, label, width in ((row["bits"], "transistors", 0.9), (row["modelled"], "model", 0.6)):
            axis.plot(frequency / 1e3, dbfs(bits), linewidth=width, label=label)
        axis.axvspan(BAND[0] / 1e3, BAND[1] / 1e3, color="0.85")
        axis.set_xlim(200, 300)
        axis.set_ylim(-120, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(f"DOUT, {corner}, {row['record']} cycles at -6 dBFS", fontsize=9)
        axis.grid(linewidth=0.3)
        axis.legend(loc="lower right", fontsize=8)
    axes[-1, 0].set_xlabel("frequency (kHz)")
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="folder of the modulator runs, one folder for each corner")
    parser.add_argument("--parameters", action="append", default=[], metavar="CORNER=FILE",
                        help="the model bench's parameters.json at that corner")
    parser.add_argument("--scratch", type=Path, default=Path("build/long_model"))
    parser.add_argument("--plot", type=Path, help="PNG of the two spectra at each corner")
    parser.add_argument("--stamp", type=Path, required=True,
                        help="date and commit of the runs, as make long writes them before it starts")
    args = parser.parse_args(argv)

    files = dict(item.split("=", 1) for item in args.parameters)
    stamp = args.stamp.read_text().strip()
    if not stamp:
        raise ValueError(f"{args.stamp} is empty")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    rows = []
    for corner, path in files.items():
        run = args.runs / corner
        rows.append((corner, corner_row(run, model.parameters_from_json(path), args.scratch)))

    print("Long runs of the modulator")
    print("==========================")
    print()
    print(f"Generated by ``scripts/long_runs.py`` (at commit {commit}) from the runs of ``make long`` ({stamp})")
    print(f"in {args.runs} and the model bench's parameters at each corner from the same runs")
    print(f"({', '.join(f'{c}: {p}' for c, p in files.items())}).")
    print("The transistor record is DOUT of the whole modulator (schematic cells with the extracted array).")
    print("The model runs on the same tone, from the same reset release, over the same window. Both")
    print("SNDR figures of that window subtract the fitted tone and window the rest (Blackman-Harris), because")
    print("a record of a few thousand samples holds too few bins in the band to set the tone's lobe apart.")
    print(f"The next column is the lowest and highest model SNDR over {WINDOWS} consecutive windows of the same length in")
    print("one longer model run from the same release: the spread that a single window of a tonal loop carries.")
    print("The last column is the model's own figure, worst over three input phases on 2^16 samples.")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    header = ["Corner", "Cycles", "SNDR, transistors", "SNDR, model, same window", "Tone, transistors",
              "Tone, model", "OTA margin", "Register errors",
              f"SNDR, model, {WINDOWS} windows", "SNDR, model, 2^16"]
    print("   * - " + "\n     - ".join(header))
    for corner, row in rows:
        cells = [corner, str(row["record"]), f"{row['transistor_sndr']:.1f} dB", f"{row['model_sndr']:.1f} dB",
                 f"{row['transistor_amplitude']:.4f}", f"{row['model_amplitude']:.4f}", f"{row['ota_margin_v']:.3f} V",
                 str(row["feedback_errors"]),
                 f"{row['model_windows'][0]:.1f} to {row['model_windows'][1]:.1f} dB", f"{row['model_long_sndr']:.1f} dB"]
        print("   * - " + "\n     - ".join(cells))
    if args.plot:
        plot(rows, args.plot)
        print()
        print(f".. image:: {Path('plots') / args.plot.name}")
        print("   :width: 500")
        print()
        print(f"The spectra of both records on the same window (Blackman-Harris), drawn into {args.plot.name} by the same script.")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, model.ModelError) as error:
        sys.exit(f"long_runs: {error}")
