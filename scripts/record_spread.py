#!/usr/bin/env python3
"""Spread of the fitted tone over windows of one record length, from the real-number model.

The modulator bench fits the -6 dBFS tone on a single record of transistor cycles. This
script runs the model with a corner's parameters (the model bench's parameters.json) on
the same tone for --total cycles, cuts them into consecutive windows of each length, and
prints the mean, rms spread and the two extremes of the signed tone error over those
windows, which is what one window of that length carries.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import model, tonefit  # noqa: E402
from giabandpassfir.decks import TONE  # noqa: E402

INPUT = 10 ** (-6 / 20)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", nargs="+", metavar="CORNER=FILE", help="the model bench's parameters.json")
    parser.add_argument("--lengths", type=int, nargs="+", default=[256, 512, 1024, 2048])
    parser.add_argument("--total", type=int, default=32768, help="cycles of the model record")
    parser.add_argument("--scratch", type=Path, default=Path("build/record_spread"))
    args = parser.parse_args()

    print(f"{'corner':14} {'cycles':>6} {'windows':>7} {'mean dB':>8} {'rms dB':>7} {'lowest':>8} {'highest':>8}")
    for item in args.parameters:
        corner, path = item.split("=", 1)
        parameters = model.parameters_from_json(path)
        record, instants = model.bench_record(args.total, parameters, args.scratch / corner)
        for length in args.lengths:
            errors = tonefit.window_errors_db(record, instants, TONE, length, INPUT)
            print(f"{corner:14} {length:6d} {len(errors):7d} {errors.mean():+8.3f} {errors.std():7.3f} "
                  f"{errors.min():+8.3f} {errors.max():+8.3f}")


if __name__ == "__main__":
    main()
