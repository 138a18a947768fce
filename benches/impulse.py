#!/usr/bin/env python3
"""Impulse bench: the loop opened at the register input, one decision flipped, node Y sampled and fitted."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import blocks  # noqa: E402
from giabandpassfir.decks import command_bench, resonance, search_trim  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    code, _, _ = search_trim(folder)

    f0, quality = resonance(folder, code, supply)
    detuning = blocks.detuning_of(f0)
    print(f"detune_pct = {100 * detuning:.3f}")

    found = blocks.impulse(folder, supply, code, detuning, quality)
    print(f"feedback_errors = {found['feedback_errors']}")
    print(f"k0_volts = {found['k0']:.6g}")
    for index, (tap, error) in enumerate(zip(found["fast"], found["errors"])):
        print(f"fc{index}_ratio = {tap / found['k0']:.4f}")
        print(f"fc_error_pct = {error:.2f}")
    print(f"fit_residual_pct = {found['residual']:.2f}")


if __name__ == "__main__":
    command_bench("impulse", main)
