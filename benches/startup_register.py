#!/usr/bin/env python3
"""Post script of the startup bench: the tap register of both copies, from the supply ramp to the end.

Reads register_a.txt and register_b.txt, which the deck writes in $SIGNOFF_DIR (DOUT,
the four taps and their complements of copies A and B), and counts register bits that
differ from DOUT delayed 2k + 1 cycles and moves away from a falling edge, from cycle
FIRST on: the supply of copy A has ramped by then, and the register must hold its
cleared state through the rest of reset and shift DOUT after the release at 16 us.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir.decks import command_bench, count_feedback_errors  # noqa: E402
from giabandpassfir.measure import read_columns  # noqa: E402

# copy A's supply ramp ends at 5 us, and cycle 6 starts at 6 us
FIRST = 6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    total = 0
    for copy in ("a", "b"):
        time, waves = read_columns(folder / f"register_{copy}.txt", 9)
        stray, wrong_taps, wrong_complements = count_feedback_errors(time, waves, supply, FIRST)
        print(f"register_stray_moves_{copy} = {stray}")
        print(f"register_wrong_taps_{copy} = {wrong_taps}")
        print(f"register_wrong_complements_{copy} = {wrong_complements}")
        total += stray + wrong_taps + wrong_complements
    print(f"feedback_errors = {total}")


if __name__ == "__main__":
    command_bench("startup_register", main)
