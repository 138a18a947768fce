#!/usr/bin/env python3
"""Resonator in place: trimmed once at 27 C and 1.8 V, then centre frequency and Q at the corner's own supply and temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir.decks import F0, command_bench, resonance, search_trim  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    code, (trimmed, _), (lowest_code, highest_code) = search_trim(folder)
    f0, quality = resonance(folder, code, supply)
    print(f"trim_code = {code}")
    print(f"f0_at_trim_khz = {trimmed / 1e3:.4f}")
    print(f"f0_code0_khz = {lowest_code / 1e3:.4f}")
    print(f"f0_code511_khz = {highest_code / 1e3:.4f}")
    print(f"f0_khz = {f0 / 1e3:.4f}")
    print(f"q = {quality:.1f}")
    print(f"detune_pct = {abs(100 * (f0 / F0 - 1)):.4f}")


if __name__ == "__main__":
    command_bench("resonator", main)
