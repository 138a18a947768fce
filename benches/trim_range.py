#!/usr/bin/env python3
"""Trim range with poly and diffusion apart: the trim search on copies of the passive core with the bridges scaled.

The kit's resistor corners move poly and diffusion together, and a .param after the kit's library
does not reach its sheet parameters, so the copies stand for diffusion 13% high and 13% low against
poly (3 sigma of the process variation of the ratio) by bridge length alone. The copies are made
from the core that signoff supplies, so with the layout key they are the extracted core.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giabandpassfir import cuts  # noqa: E402
from giabandpassfir.decks import F0, PARENTS, TRIM_BITS, command_bench, search_trim  # noqa: E402

CORE = "resonator_core"
BRIDGE = "sky130_fd_pr__res_generic_nd"
BRIDGES = 2
SCALES = {"diffusion_high": 1.13, "diffusion_low": 0.87}

LENGTH = re.compile(r"(?<=\sl=)(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+)(?=\s|$)")


def scaled(lines, scale):
    """The core's lines with the length of each diffusion bridge times scale."""
    out, found = [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "xX" and BRIDGE in fields:
            matches = LENGTH.findall(line)
            if len(matches) != 1:
                raise ValueError(f"no single l= on the line of {fields[0]}")
            line = LENGTH.sub(f"{float(matches[0]) * scale:.4f}", line, count=1)
            found += 1
        out.append(line)
    if found != BRIDGES:
        raise ValueError(f"{found} diffusion resistors in the core, expected the {BRIDGES} bridges")
    return out


def copies(netlist, case, scale):
    """The scaled core as its own subcircuit, and a resonator that instantiates it."""
    name = f"{CORE}_{case}"
    core = cuts.rename(scaled(cuts.subcircuit(netlist, CORE), scale), name)
    resonator = cuts.subcircuit((ROOT / PARENTS[0]).read_text(), "resonator")
    hits = [i for i, line in enumerate(resonator) if line.split() and line.split()[-1] == CORE]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} instances of {CORE} in the resonator")
    words = resonator[hits[0]].split()
    resonator[hits[0]] = " ".join(words[:-1] + [name])
    return core + resonator


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = 2 ** TRIM_BITS - 1

    for case, scale in SCALES.items():
        run = folder / case
        run.mkdir(exist_ok=True)
        copy = run / f"resonator_{case}.spice"
        copy.write_text("\n".join(copies(netlist, case, scale)) + "\n")
        code, (f0, _), (first, last) = search_trim(run, parents=[str(copy), *PARENTS[1:]])
        print(f"bridge_scale = {scale}")
        print(f"trim_code = {code}")
        print(f"trim_f0_khz = {f0 / 1e3:.4f}")
        print(f"trim_error_pct = {100 * (f0 / F0 - 1):.4f}")
        print(f"f0_code0_khz = {first / 1e3:.4f}")
        print(f"f0_code{top}_khz = {last / 1e3:.4f}")


if __name__ == "__main__":
    command_bench("trim_range", main)
