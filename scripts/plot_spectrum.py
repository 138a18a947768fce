#!/usr/bin/env python3
"""Plot the spectrum of DOUT from a modulator run (ngspice wrdata file) around fs/4."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np
from scipy.signal.windows import blackmanharris

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import tonefit  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wrdata")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=64e-6)
    parser.add_argument("--period", type=float, default=1e-6)
    parser.add_argument("--count", type=int, default=1024)
    parser.add_argument("--threshold", type=float, default=0.9)
    parser.add_argument("--title", default="DOUT")
    args = parser.parse_args()

    time, value = tonefit.read_wrdata(args.wrdata)
    instants = args.start + args.period * np.arange(args.count)
    bits = tonefit.sample_bits(time, value, instants, args.threshold)
    window = blackmanharris(args.count)
    spectrum = np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2)
    frequency = np.fft.rfftfreq(args.count, args.period)

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(frequency / 1e3, 20 * np.log10(spectrum + 1e-12), linewidth=0.8)
    axis.axvspan(250 - 3.906 / 2, 250 + 3.906 / 2, color="0.85", label="band")
    axis.set_xlim(150, 350)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(args.title, fontsize=9)
    axis.grid(linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
