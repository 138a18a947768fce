#!/usr/bin/env python3
"""Register bench and reset test in Icarus, on the RTL and on the gate netlist that the transistor benches simulate."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GATES = ROOT / "build/taps/taps.v"
BENCHES = {"failures": ROOT / "tb/taps_tb.sv", "unknown_outputs": ROOT / "tb/taps_reset_tb.sv"}


class BenchError(RuntimeError):
    pass


def designs():
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    cells = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in cells + [GATES]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return {
        "rtl": ([], [ROOT / "rtl/taps.sv"]),
        "gates": (["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], cells + [GATES]),
    }


def count(text, figure, name):
    values = re.findall(rf"(?m)^{figure} = (\d+)\s*$", text)
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} lines of {figure}")
    return int(values[0])


def simulate(folder, design, figure, defines, sources):
    name = f"{design}_{figure}"
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *defines, "-o", str(program), *map(str, sources),
                               str(BENCHES[figure])], capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog failed\n{compiled.stderr[-2000:]}")

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}")
    value = count(run.stdout, figure, name)
    print(f"{design}: {figure.replace('_', ' ')} {value}")
    return value


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        worst = {figure: max(simulate(folder, design, figure, defines, sources)
                             for design, (defines, sources) in designs().items())
                 for figure in BENCHES}
    except (BenchError, OSError) as error:
        sys.exit(f"logic: {error}")
    for figure, value in worst.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
