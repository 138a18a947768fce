#!/usr/bin/env python3
"""Plot the spectrum of the real-number model's bitstream around fs/4 at -6 dBFS."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import model, sndr  # noqa: E402
from giabandpassfir.spectrum import dbfs  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", help="parameters.json of a corner, the design parameters without it")
    parser.add_argument("--output", default="doc/plots/model_spectrum.png")
    parser.add_argument("--phase", type=float, default=sndr.PHASES[0], help="input phase (rad)")
    parser.add_argument("--folder", default="build/model_spectrum", help="folder for the compiled model and its runs")
    args = parser.parse_args(argv)

    parameters, source = model.chosen(args.parameters)
    commit, _ = model.provenance()
    bits = model.settled(parameters, model.Tone(phase=args.phase), args.folder)
    figure_db = sndr.bitstream_sndr_db(bits)

    # a full-scale sine reads 0 dBFS
    spectrum = dbfs(bits)
    frequency = np.arange(len(spectrum)) / sndr.RECORD * 1e3
    shown = (frequency >= 200) & (frequency <= 300)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(frequency[shown], spectrum[shown], linewidth=0.5)
    axis.axvspan(sndr.BAND[0] * 1e3, sndr.BAND[1] * 1e3, color="0.85", label="band")
    axis.set_xlim(200, 300)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model, {source.removeprefix('the ')}, {commit}\n"
                   f"-6 dBFS, phase {args.phase:g} rad, 2^16 samples, SNDR {figure_db:.1f} dB", fontsize=8)
    axis.grid(linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, metadata={"Software": "scripts/plot_model_spectrum.py"})
    print(f"{args.output}: SNDR {figure_db:.1f} dB at phase {args.phase:g} rad")


if __name__ == "__main__":
    main()
