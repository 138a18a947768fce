#!/usr/bin/env python3
"""Post script of the core_trim bench: each bank's capacitance range, extracted LSB and trim residual."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir.banks import core_trim  # noqa: E402
from giabandpassfir.decks import command_bench  # noqa: E402


def main():
    banks, worst = core_trim(Path(os.environ["SIGNOFF_DIR"]) / "core_trim_currents.txt")
    for bank, (lowest, highest, lsb, residual) in banks.items():
        print(f"{bank}_code0_pf = {lowest * 1e12:.5f}")
        print(f"{bank}_code511_pf = {highest * 1e12:.5f}")
        print(f"{bank}_lsb_ff = {lsb * 1e15:.4f}")
        print(f"{bank}_residual_pct = {residual * 100:.5f}")
    print(f"residual_pct = {worst * 100:.5f}")


if __name__ == "__main__":
    command_bench("core_trim", main, errors=(KeyError,))
