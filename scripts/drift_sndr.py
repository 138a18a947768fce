#!/usr/bin/env python3
"""Loop-model SNDR with the main path's weight and the resonator moved by temperature, worst of the eight input phases of the model rows."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import loop, sndr, spectrum  # noqa: E402

COUNT = 32768
TONE = 251302.0 / 1e6
AMPLITUDE = 10 ** (-6 / 20)
QUALITY = 500.0

# main-path weight against the fast path, and detuning, as the drift bench and the resonator bench give them
CASES = [
    ("tuned", 1.0, 0.0),
    ("main path +1.5%", 1.015, 0.0),
    ("main path -2.1%", 0.979, 0.0),
    ("detuned +0.5%", 1.0, 0.005),
    ("detuned -0.5%", 1.0, -0.005),
    ("detuned +1.26%", 1.0, 0.0126),
    ("detuned -2.43%", 1.0, -0.0243),
]


def worst_sndr(scale, detuning):
    figures = []
    for phase in sndr.PHASES:
        bits, _, _ = loop.simulate(COUNT, AMPLITUDE, TONE, scale * loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS,
                                   phase=phase, detuning=detuning, quality=QUALITY)
        figures.append(spectrum.sndr_db(bits[COUNT // 8:], TONE))
    return min(figures)


def main():
    for name, scale, detuning in CASES:
        print(f"{name:<18} k0 x {scale:.3f}  detuning {100 * detuning:+.2f}%  SNDR {worst_sndr(scale, detuning):.1f} dB")


if __name__ == "__main__":
    main()
