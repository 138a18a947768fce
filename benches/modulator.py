#!/usr/bin/env python3
"""Modulator bench: trim search on the resonator, then the whole circuit converting a -6 dBFS tone."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giabandpassfir import tonefit  # noqa: E402

PARENTS = ["cells/resonator.spice", "cells/giabandpassfir.spice"]
F0 = 250e3
TONE = 251302.0
FULL_SCALE = 0.3
PERIOD = 1e-6
RESET_CYCLES = 16
SETTLE_CYCLES = 128
RECORD_CYCLES = 1024
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


TOP = "XDUT vdd 0 vrefp vrefn ibias inp inn clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 dout giabandpassfir"


def run_deck(folder, name, params, control, temp=None, circuit=(TOP,)):
    """Write and run one deck around the top cell; return {measure: value}."""
    lines = [f"* {name}", f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(f'.include "{os.environ["SIGNOFF_NETLIST"]}"')
    lines += [f'.include "{ROOT / parent}"' for parent in PARENTS]
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in params.items()))
    lines.append(f'.include "{ROOT / "benches/fixtures/sources.cir"}"')
    lines += [*circuit, ".option klu"]
    lines += [".control", *control, ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", line)
           and not line.startswith("Error: measure")]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: {bad[:2] or ['exit code ' + str(done.returncode)]}; see {folder / name}.log")
    values = {}
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", log):
        values[key.lower()] = float(value)
    return values


def stimulus(supply, code, steady):
    params = {"supply": supply, "steady": steady, "running": steady, "ramp": "5u", "release": f"{RESET_CYCLES * PERIOD}",
              "period": f"{PERIOD}", "tone": TONE, "amplitude": FULL_SCALE * 10 ** (-6 / 20), "phase": 0}
    params |= {f"bit{index}": (code >> index) & 1 for index in range(8)}
    return params


def resonance(folder, code, supply, temp=None):
    """Centre frequency and Q of the resonator in place, from the input to the first integrator.

    f0 is the geometric mean of the -3 dB points. The phase of x1 against the input falls through
    the peak when Q > 0 and rises when Q < 0.
    """
    control = [
        "ac lin 4801 120k 600k",
        "let h = (v(xdut.xcore.x1p) - v(xdut.xcore.x1n)) / (v(inp) - v(inn))",
        "let gain = mag(h)",
        "let phase = 180 / pi * cph(h)",
        "meas ac peak max gain",
        "let edge = peak / sqrt(2)",
        "meas ac fleft when gain=$&edge rise=1",
        "meas ac fright when gain=$&edge fall=1",
        "meas ac phaseleft find phase at=$&fleft",
        "meas ac phaseright find phase at=$&fright",
    ]
    values = run_deck(folder, f"trim_{code}", stimulus(supply, code, 1), control, temp)
    if not {"fleft", "fright", "phaseleft", "phaseright"} <= values.keys():
        raise SimulationError(f"trim_{code}: no resonance between 120 and 600 kHz")
    f0 = (values["fleft"] * values["fright"]) ** 0.5
    quality = f0 / (values["fright"] - values["fleft"])
    return f0, quality if values["phaseright"] < values["phaseleft"] else -quality


def search_trim(folder, supply, temp):
    """The code whose centre frequency lies nearest fs/4. 1/f0 is nearly linear in the code."""
    tried = {code: resonance(folder, code, supply, temp) for code in (0, 255)}
    low, high = tried[0][0], tried[255][0]
    code = min(max(round(255 * (1 / F0 - 1 / low) / (1 / high - 1 / low)), 0), 255)

    # walk until fs/4 is bracketed; a higher code means more capacitance and a lower f0
    for _ in range(8):
        if code not in tried:
            tried[code] = resonance(folder, code, supply, temp)
        step = 1 if tried[code][0] > F0 else -1
        neighbour = code + step
        if not 0 <= neighbour <= 255:
            break
        if neighbour not in tried:
            tried[neighbour] = resonance(folder, neighbour, supply, temp)
        if (tried[neighbour][0] > F0) != (tried[code][0] > F0):
            break
        code = neighbour
    else:
        raise SimulationError("trim search did not bracket fs/4 in 8 steps")
    best = min(tried, key=lambda key: abs(tried[key][0] - F0))
    return best, tried[best], (low, high)


def transient(folder, supply, code):
    start = (RESET_CYCLES + SETTLE_CYCLES) * PERIOD
    stop = start + RECORD_CYCLES * PERIOD
    window = f"from={start} to={stop}"
    outputs = ["xdut.xcore.x1p", "xdut.xcore.x1n", "xdut.xcore.xres.x2p", "xdut.xcore.xres.x2n"]
    control = [
        "save v(dout) i(vsup) " + " ".join(f"v({node})" for node in outputs),
        f"tran 10n {stop} 0 100n",
        f"meas tran isupply avg i(vsup) {window}",
    ]
    for index, node in enumerate(outputs):
        control += [f"meas tran top{index} max v({node}) {window}", f"meas tran bottom{index} min v({node}) {window}"]
    control += ["wrdata dout.txt v(dout)"]
    values = run_deck(folder, "modulator", stimulus(supply, code, 0), control)
    margins = []
    for index in range(len(outputs)):
        margins += [values[f"bottom{index}"], supply - values[f"top{index}"]]
    return values, min(margins), start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim-vdd", type=float, default=1.8, help="supply at which the part is trimmed")
    parser.add_argument("--trim-temp", type=float, default=27.0, help="temperature at which the part is trimmed")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    code, (f0, quality), (low, high) = search_trim(folder, args.trim_vdd, args.trim_temp)
    print(f"trim_code = {code}")
    print(f"f0_trim_khz = {f0 / 1e3:.4f}")
    print(f"f0_code0_khz = {low / 1e3:.4f}")
    print(f"f0_code255_khz = {high / 1e3:.4f}")
    print(f"q_trim = {quality:.1f}")

    values, margin, start = transient(folder, supply, code)
    print(f"idd_ua = {-values['isupply'] * 1e6:.2f}")
    print(f"ota_margin_v = {margin:.4f}")

    time, value = tonefit.read_wrdata(folder / "dout.txt")
    instants = start + PERIOD * np.arange(RECORD_CYCLES)
    bits = tonefit.sample_bits(time, value, instants, supply / 2)
    amplitude, _ = tonefit.fit_tone(bits, instants, TONE)
    print(f"tone_amplitude = {amplitude:.5f}")
    print(f"tone_error_db = {tonefit.tone_error_db(amplitude, 10 ** (-6 / 20)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"modulator: {error}")
