"""Decks around the top cell, run through the netlist that signoff supplies."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import SimulationError, feedback_errors, log_values, nearest_code, resonance_from

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["cells/resonator.spice", "cells/giabandpassfir.spice"]

F0 = 250e3
TONE = 251302.0
FULL_SCALE = 0.3
PERIOD = 1e-6
RESET_CYCLES = 16
# cycles from the reset release to the modulator bench's record
BENCH_SETTLE_CYCLES = 48

TRIM_VDD = 1.8
TRIM_BITS = 9
TRIM_TEMP = 27.0

# a kit flip-flop can change state on a steady clock when one time step spans a
# clock edge and a comparator decision, so clocked runs take breakpoints after every edge
GUIDES = f'.include "{ROOT / "benches/fixtures/edge_steps.cir"}"'

TOP = "XDUT vdd 0 vrefp vrefn ibias inp inn clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 dout giabandpassfir"


def run_deck(folder, name, params, control, temp=None, circuit=(TOP,), options=("klu",), parents=None):
    """Write and run one deck around the top cell; return {measure: value}.

    parents replaces the project's resonator and top files, for a bench that cuts a loop in a copy.
    """
    lines = [f"* {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    lines += [f'.include "{ROOT / parent}"' for parent in (PARENTS if parents is None else parents)]
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    lines.append(f'.include "{ROOT / "benches/fixtures/sources.cir"}"')
    lines += [*circuit, ".option " + " ".join(options)] if options else list(circuit)
    lines += [".control", *control, ".endc", ".end"]
    return run_lines(folder, name, lines)


def run_plain(folder, name, source):
    """Run a plain deck of the project (title, circuit and control) in this corner's environment."""
    body = [absolute_include(line, (ROOT / source).parent) for line in (ROOT / source).read_text().splitlines()[1:]]
    lines = [f"* {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"',
             f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body]
    return run_lines(folder, name, lines)


def absolute_include(line, directory):
    """An .include of a path relative to the deck, rewritten for a deck that runs from another folder."""
    words = line.split(None, 1)
    if len(words) != 2 or words[0].lower() != ".include":
        return line
    path = words[1].strip().strip('"')
    if Path(path).is_absolute() or path.startswith("$"):
        return line
    return f'.include "{(Path(directory) / path).resolve()}"'


def run_lines(folder, name, lines):
    """Write the deck, run ngspice on it and return {measure: value}."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{name}: exit code {done.returncode}; see {deck.with_suffix('.log')}")
    return log_values(log, f"{name} (see {deck.with_suffix('.log')})")


def stimulus(supply, code, steady, amplitude_dbfs=-6.0):
    """Parameters of benches/fixtures/sources.cir."""
    params = {"supply": supply, "steady": steady, "running": steady, "ramp": "5u",
              "release": f"{RESET_CYCLES * PERIOD}", "period": f"{PERIOD}", "tone": TONE,
              "amplitude": FULL_SCALE * 10 ** (amplitude_dbfs / 20), "phase": 0}
    params |= {f"bit{index}": (code >> index) & 1 for index in range(TRIM_BITS)}
    return params


def resonance(folder, code, supply, temp=None, parents=None):
    """Centre frequency and Q of the resonator in place, from the input to the first integrator."""
    found, _ = resonance_values(folder, code, supply, temp, parents=parents)
    return found


def resonance_values(folder, code, supply, temp=None, extra=(), name=None, parents=None):
    """(f0, Q) as resonance gives them, and every measure of the AC run, extra control lines included."""
    control = [
        "ac lin 6301 90k 720k",
        "let h = (v(xdut.xcore.x1p) - v(xdut.xcore.x1n)) / (v(inp) - v(inn))",
        "let gain = mag(h)",
        "let phase = 180 / pi * cph(h)",
        "meas ac peak max gain",
        "let edge = peak / sqrt(2)",
        "meas ac fleft when gain=$&edge rise=1",
        "meas ac fright when gain=$&edge fall=1",
        "meas ac phaseleft find phase at=$&fleft",
        "meas ac phaseright find phase at=$&fright",
        *extra,
    ]
    values = run_deck(folder, name or f"trim_{code}", stimulus(supply, code, 1), control, temp, parents=parents)
    return resonance_from(values), values


def search_trim(folder, supply=TRIM_VDD, temp=TRIM_TEMP, parents=None):
    """The code whose centre frequency lies nearest fs/4, its f0 and Q, and the f0 at the lowest and highest code."""
    top = 2 ** TRIM_BITS - 1
    # the two ends are independent runs, so they go side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        ends = {end: pool.submit(resonance, folder, end, supply, temp, parents) for end in (0, top)}
        found = {end: run.result() for end, run in ends.items()}

    def frequency_of(code):
        if code not in found:
            found[code] = resonance(folder, code, supply, temp, parents)
        return found[code][0]

    code, _ = nearest_code(frequency_of, F0, codes=2 ** TRIM_BITS)
    return code, found[code], (found[0][0], found[top][0])


def register_nodes(core):
    """DOUT, the four taps and their complements, with core the path of the core instance."""
    return ["dout"] + [f"{core}.tap{k}" for k in range(4)] + [f"{core}.tapb{k}" for k in range(4)]


def count_feedback_errors(time, waves, supply, first):
    """Stray moves, wrong taps and wrong complements from the waveforms of register_nodes, from cycle first on."""
    cycles = int(round(time[-1] / PERIOD)) - first - 1
    return feedback_errors(time, waves[0], waves[1:5], waves[5:9], supply, PERIOD, first, cycles)


def command_bench(name, main, errors=()):
    """Run a command bench's main; a failed run or a missing figure exits non-zero with its reason."""
    try:
        main()
    except (SimulationError, OSError, ValueError, *errors) as error:
        sys.exit(f"{name}: {error}")
