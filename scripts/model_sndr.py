#!/usr/bin/env python3
"""SNDR of the real-number model at the design parameters, ideal and with 1% rms clock jitter."""

import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import model, sndr  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/model", help="folder for the compiled model and its runs")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    # the CPU time of vvp alone, because a loaded machine stretches the wall time
    model.compile_model(args.folder)
    for name, parameters in (("ideal", model.Parameters()), ("1% jitter", model.Parameters(jitter_rms=0.01))):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        started = time.perf_counter()
        model.run(sndr.RECORD, parameters, folder=args.folder)
        used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"{name:<10} {sndr.RECORD} cycles in {used:.2f} s of CPU, {time.perf_counter() - started:.2f} s of wall time")

    for name, parameters in (("ideal", model.Parameters()),
                             ("1% jitter", model.Parameters(jitter_rms=0.01, seed=args.seed))):
        worst, figures = model.worst_sndr(parameters, folder=args.folder)
        each = ", ".join(f"{figure:.1f}" for figure in figures)
        phases = ", ".join(f"{phase:.3f}" for phase in sndr.PHASES)
        print(f"{name:<10} worst {worst:.1f} dB over phases {phases} rad ({each} dB)")


if __name__ == "__main__":
    main()
