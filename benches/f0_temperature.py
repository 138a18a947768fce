#!/usr/bin/env python3
"""Resonator in place, trimmed once at 27 C and 1.8 V: f0 and Q at 0, 27 and 70 C at the corner's own supply."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir.decks import F0, command_bench, resonance, search_trim  # noqa: E402

TEMPERATURES = (0, 27, 70)


def at(folder, code, supply, temp):
    # each temperature in its own folder, so that the decks of the parallel runs keep apart
    run = folder / f"temp_{temp}"
    run.mkdir(exist_ok=True)
    return resonance(run, code, supply, temp)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    code, (trimmed, _), _ = search_trim(folder)
    print(f"trim_code = {code}")
    print(f"f0_at_trim_khz = {trimmed / 1e3:.4f}")

    with ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        found = list(pool.map(lambda temp: at(folder, code, supply, temp), TEMPERATURES))
    for temp, (f0, quality) in zip(TEMPERATURES, found):
        print(f"f0_{temp}c_khz = {f0 / 1e3:.4f}")
        print(f"detune_{temp}c_pct = {100 * (f0 / F0 - 1):.4f}")
        print(f"q_{temp}c = {quality:.1f}")


if __name__ == "__main__":
    command_bench("f0_temperature", main)
