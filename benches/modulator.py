#!/usr/bin/env python3
"""Modulator bench: trim search on the resonator, then the whole circuit converting a -6 dBFS tone."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from giabandpassfir import tonefit  # noqa: E402
from giabandpassfir.measure import SimulationError, log_values, nearest_code, rail_margin, resonance_from  # noqa: E402

PARENTS = ["cells/resonator.spice", "cells/giabandpassfir.spice"]
F0 = 250e3
TONE = 251302.0
FULL_SCALE = 0.3
PERIOD = 1e-6
RESET_CYCLES = 16
SETTLE_CYCLES = 128
RECORD_CYCLES = 1024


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
    if done.returncode != 0:
        raise SimulationError(f"{name}: exit code {done.returncode}; see {folder / name}.log")
    return log_values(log, f"{name} (see {folder / name}.log)")


def stimulus(supply, code, steady):
    params = {"supply": supply, "steady": steady, "running": steady, "ramp": "5u", "release": f"{RESET_CYCLES * PERIOD}",
              "period": f"{PERIOD}", "tone": TONE, "amplitude": FULL_SCALE * 10 ** (-6 / 20), "phase": 0}
    params |= {f"bit{index}": (code >> index) & 1 for index in range(8)}
    return params


def resonance(folder, code, supply, temp=None):
    """Centre frequency and Q of the resonator in place, from the input to the first integrator."""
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
    return resonance_from(values)


def search_trim(folder, supply, temp):
    """The code whose centre frequency lies nearest fs/4, with its f0 and Q and the f0 at both ends."""
    found = {}

    def frequency_of(code):
        found[code] = resonance(folder, code, supply, temp)
        return found[code][0]

    code, _ = nearest_code(frequency_of, F0)
    return code, found[code], (found[0][0], found[255][0])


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
    wanted = ["isupply", *(f"{side}{index}" for side in ("top", "bottom") for index in range(len(outputs)))]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SimulationError(f"modulator: the measures {missing} found nothing")
    tops = [values[f"top{index}"] for index in range(len(outputs))]
    bottoms = [values[f"bottom{index}"] for index in range(len(outputs))]
    return values, rail_margin(tops, bottoms, supply), start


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
