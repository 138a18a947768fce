#!/usr/bin/env python3
"""Model bench: block runs at the corner set the real-number model's parameters and fit the opened loop, then the model's SNDR and its low-level rows."""

import dataclasses
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import blocks, lowlevel, model  # noqa: E402
from giabandpassfir.decks import F0, command_bench, resonance, search_trim  # noqa: E402

# the code a part holds before it is trimmed, mid-scale
UNTRIMMED_CODE = 256
JITTER_RMS = 0.01


def worst(parameters, folder, name):
    figure, phases = model.worst_sndr(parameters, folder=folder / "model")
    print(f"{name} = {figure:.2f}")
    print(f"{name}_phases = " + " ".join(f"{value:.2f}" for value in phases))
    return figure


def low_level(parameters, folder, level):
    found = lowlevel.summary(lowlevel.phase_errors(parameters, level, folder=folder / "model"))
    name = f"low_level_{-level}"
    print(f"{name}_misses = {found.misses}")
    print(f"{name}_held = {found.held}")
    if found.lowest is not None:
        print(f"{name}_error_low_db = {found.lowest:.2f}")
        print(f"{name}_error_high_db = {found.highest:.2f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)

    code, (f0_trim, quality_trim), _ = search_trim(folder)
    print(f"trim_code = {code}")
    print(f"f0_at_trim_khz = {f0_trim / 1e3:.4f}")
    print(f"trim_residual_pct = {100 * (f0_trim / F0 - 1):.3f}")

    parameters, figures = blocks.model_parameters(folder, supply, code, seed=max(sample, 1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")
    print(f"notch_khz = {figures['f0_khz']:.4f}")
    sndr = worst(parameters, folder, "sndr_db")

    # a mismatch sample reads its own sndr alone
    if sample:
        return

    # the loop opened at the register: each fast-path tap against k0, from the design ratio
    for k in range(4):
        print(f"fc_error_pct = {figures[f'fast{k}_error_pct']:.2f}")

    jittered = worst(dataclasses.replace(parameters, jitter_rms=JITTER_RMS), folder, "sndr_jitter_db")
    print(f"jitter_loss_db = {sndr - jittered:.2f}")

    f0, quality = resonance(folder, UNTRIMMED_CODE, supply)
    print(f"notch_untrimmed_khz = {f0 / 1e3:.4f}")
    worst(dataclasses.replace(parameters, detuning=blocks.detuning_of(f0), quality=quality), folder,
          "sndr_untrimmed_db")

    # f0 as trimmed, as if the resonator did not drift from the trim condition
    worst(dataclasses.replace(parameters, detuning=blocks.detuning_of(f0_trim), quality=quality_trim), folder,
          "sndr_held_f0_db")

    # below the usable range each phase must hold its bitstream or carry the tone, never a locked oscillation
    for level in lowlevel.LEVELS:
        low_level(parameters, folder, level)


if __name__ == "__main__":
    command_bench("model", main, (model.ModelError,))
