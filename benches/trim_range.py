#!/usr/bin/env python3
"""Trim range with poly and diffusion apart: the trim search on copies of the resonator with the bridges scaled.

The kit's resistor corners move poly and diffusion together, and a .param after the kit's library
does not reach its sheet parameters, so the copies stand for diffusion 13% high and 13% low against
poly (3 sigma of the process variation of the ratio) by bridge length alone.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giabandpassfir.decks import F0, PARENTS, TRIM_BITS, command_bench, search_trim  # noqa: E402

CELL = ROOT / "cells/resonator.spice"
COPIES = ROOT / "build/trim_range"
BRIDGES = ("XR2S", "XRFBS")
SCALES = {"diffusion_high": 1.13, "diffusion_low": 0.87}

LENGTH = re.compile(r"(?<=\sl=)(\d+\.?\d*|\.\d+)(?=\s|$)")


def scaled(text, scale):
    """The resonator netlist with the length of every bridge times scale."""
    lines, found = [], []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in BRIDGES:
            if "res_generic_nd" not in line:
                raise ValueError(f"bridge {fields[0]} is no longer res_generic_nd")
            matches = LENGTH.findall(line)
            if len(matches) != 1:
                raise ValueError(f"no single l= on the line of {fields[0]}")
            line = LENGTH.sub(f"{float(matches[0]) * scale:.4f}", line, count=1)
            found.append(fields[0])
        lines.append(line)
    if sorted(found) != sorted(BRIDGES):
        raise ValueError(f"bridges found {found}, expected each of {list(BRIDGES)} once")
    return "\n".join(lines) + "\n"


def copy_path(folder, case):
    return Path(folder) / f"resonator_{case}.spice"


def write_copies():
    COPIES.mkdir(parents=True, exist_ok=True)
    text = CELL.read_text()
    for case, scale in SCALES.items():
        copy_path(COPIES, case).write_text(scaled(text, scale))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = CELL.read_text()
    top = 2 ** TRIM_BITS - 1

    for case, scale in SCALES.items():
        # a copy left from an older resonator would trim the wrong circuit
        copy = copy_path(COPIES, case)
        if not copy.exists():
            raise ValueError(f"{copy} is missing; make crossings writes it")
        if copy.read_text() != scaled(text, scale):
            raise ValueError(f"{copy} no longer matches {CELL.name} with the bridges times {scale}")

        run = folder / case
        run.mkdir(exist_ok=True)
        code, (f0, _), (first, last) = search_trim(run, parents=[str(copy), *PARENTS[1:]])
        print(f"bridge_scale = {scale}")
        print(f"trim_code = {code}")
        print(f"trim_f0_khz = {f0 / 1e3:.4f}")
        print(f"trim_error_pct = {100 * (f0 / F0 - 1):.4f}")
        print(f"f0_code0_khz = {first / 1e3:.4f}")
        print(f"f0_code{top}_khz = {last / 1e3:.4f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--write", action="store_true", help=f"write the scaled copies into {COPIES} and stop")
    args = parser.parse_args()
    if args.write:
        command_bench("trim_range", write_copies)
    else:
        command_bench("trim_range", main)
