#!/usr/bin/env python3
"""Resonator in place: f0 and Q at every 32nd trim code at the trim condition, then at the corner before and after trim."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir.decks import F0, TRIM_TEMP, TRIM_VDD, command_bench, resonance, search_trim  # noqa: E402

CODES = [*range(0, 512, 32), 511]

# an untrimmed part is taken to sit at mid-scale
MID_CODE = 256


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    for code in CODES:
        f0, quality = resonance(folder, code, TRIM_VDD, TRIM_TEMP)
        print(f"f0_code{code}_khz = {f0 / 1e3:.4f}")
        print(f"q_code{code} = {quality:.1f}")

    code, _, _ = search_trim(folder)
    print(f"trim_code = {code}")

    # the decks at the corner's own supply and temperature keep apart from those of the sweep
    corner = folder / "corner"
    corner.mkdir(exist_ok=True)
    for name, setting in [("untrimmed", MID_CODE), ("trimmed", code)]:
        f0, quality = resonance(corner, setting, supply)
        print(f"f0_{name}_khz = {f0 / 1e3:.4f}")
        print(f"q_{name} = {quality:.1f}")
        print(f"detune_{name}_pct = {100 * (f0 / F0 - 1):.4f}")


if __name__ == "__main__":
    command_bench("trim_sweep", main)
