#!/usr/bin/env python3
"""SNDR of the four-tap FIR loop and of the plain NRZ loop with clock jitter on the DAC edge, in the real-number model."""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import loop, model, sndr  # noqa: E402

CHECK_BITS = 4096
COEFFICIENTS = ((loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS, loop.FOUR_TAPS),
                (loop.PLAIN_K0, loop.PLAIN_FAST, loop.PLAIN_DELAYS, loop.PLAIN_TAPS))


def level_steps(bits, parameters):
    """Mean square of the FIR level step at each falling edge, and the share of edges that move it."""
    weights = np.asarray(parameters.fir_gains) * np.array([1.0, -1.0, 1.0, -1.0]) / 4
    level = sum(weight * np.roll(bits, 2 * k) for k, weight in enumerate(weights))
    steps = np.diff(level[2 * len(weights):])
    return float(np.mean(steps ** 2)), float(np.mean(steps != 0))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", help="parameters.json of a corner, the design parameters without it")
    parser.add_argument("--jitter", type=float, default=0.01, help="rms of the falling edge in units of T")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3, 4, 5])
    parser.add_argument("--out", default="doc/plots", help="folder for model_jitter.rst")
    parser.add_argument("--folder", default="build/model_jitter", help="folder for the compiled model and its runs")
    parser.add_argument("--workers", type=int, default=model.WORKERS)
    args = parser.parse_args(argv)

    four, source = model.chosen(args.parameters)
    loops = {"four-tap FIR": four, "plain NRZ": model.plain(four)}
    commit, date = model.provenance()
    phases = sndr.PHASES

    # the ideal loops bit for bit, from zero history in the loop model and from reset in the model
    same = all(np.array_equal(*(loop.simulate(CHECK_BITS, sndr.AMPLITUDE, sndr.TONE, *coefficients, phase=phase,
                                              reset_bit=0.0)[0] for coefficients in COEFFICIENTS))
               for phase in phases)
    check = [f"With a history of zero bits the ideal loop model (loop.simulate) gives {'the same' if same else 'different'} "
             f"first {CHECK_BITS} bits for the two loops at every phase."]
    first = [model.run(CHECK_BITS, parameters, folder=args.folder) for parameters in loops.values()]
    differ = np.flatnonzero(first[0] != first[1])
    if differ.size:
        check.append(f"From the cleared register the model's bitstreams differ from bit {differ[0]} on at phase 0, "
                     f"in {differ.size} of the first {CHECK_BITS} bits, because the cleared taps put -1 on the NRZ DAC "
                     "and nothing on the four-tap DAC.")
    else:
        check.append(f"From the cleared register the model gives the same first {CHECK_BITS} bits at phase 0.")
    check = " ".join(check)

    cases = []
    for parameters in loops.values():
        for seed in [None, *args.seeds]:
            jittered = parameters if seed is None else dataclasses.replace(parameters, jitter_rms=args.jitter, seed=seed)
            cases += [(jittered, model.Tone(phase=phase)) for phase in phases]
    records = iter(model.records(cases, args.folder, args.workers))

    rows = []
    width = sndr.BAND[1] - sndr.BAND[0]
    for name, parameters in loops.items():
        ideal_records = [next(records) for _ in phases]
        ideal = sndr.worst([sndr.bitstream_sndr_db(bits) for bits in ideal_records])[0]
        jittered = [sndr.worst([sndr.bitstream_sndr_db(next(records)) for _ in phases])[0] for _ in args.seeds]
        mean_square, moving = level_steps(ideal_records[0], parameters)

        # each edge moved by d T leaves a charge of d times the level step, white, reaching the band 1/sinc(1/4) stronger
        error = mean_square * args.jitter ** 2 / loop.SINC_QUARTER ** 2 * 2 * width / (sndr.AMPLITUDE ** 2 / 2)
        rows.append((name, ideal, jittered, float(np.sqrt(mean_square)), moving, -10 * np.log10(error)))

    header = ("Loop", "Ideal (dB)", "Jitter, each seed (dB)", "Mean (dB)", "Loss (dB)", "Rms step", "Edges moving",
              "Edge error alone (dB)")
    lines = [header]
    for name, ideal, jittered, step, moving, alone in rows:
        lines.append((name, f"{ideal:.1f}", ", ".join(f"{figure:.1f}" for figure in jittered), f"{np.mean(jittered):.1f}",
                      f"{ideal - np.mean(jittered):.1f}", f"{step:.3f}", f"{100 * moving:.0f}%", f"{alone:.1f}"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    formatted = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    print(check)
    print("\n".join(formatted))

    seeds = ", ".join(str(seed) for seed in args.seeds)
    text = [".. generated by scripts/model_jitter.py, do not edit", "",
            f"Real-number model with {source}, commit {commit}, run on {date}. The plain NRZ loop is the same "
            "circuit with k0 = -sqrt(2)/3, one fast tap of -1/3 at sample 2 and fir_gains = (4, 0, 0, 0). The tone is at "
            f"{20 * np.log10(sndr.AMPLITUDE):.0f} dBFS and each figure is the worst of the input phases "
            f"{', '.join(f'{phase:.3f}' for phase in phases)} rad. The falling edge has {100 * args.jitter:g}% T rms "
            f"jitter with the seeds {seeds}. The step and the share of moving edges are those of the ideal loop at "
            "phase 0, and the last column is the SNDR that the edge error alone would leave.", "",
            check, "", rule, formatted[0], rule, *formatted[1:], rule]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "model_jitter.rst").write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
