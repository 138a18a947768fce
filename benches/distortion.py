#!/usr/bin/env python3
"""Resonator with the loop open: third harmonic at X1 for the swing that a full-scale tone gives in the closed loop."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import loop  # noqa: E402
from giabandpassfir.decks import FULL_SCALE, PERIOD, TONE, nodeset, run_deck, search_trim, stimulus  # noqa: E402
from giabandpassfir.measure import SimulationError, read_columns  # noqa: E402

# the resonator between its input resistors and the bias cell, no dac and no clock.
# dout of the fixture gets a resistor, because the operating point fails on a node with no dc path
CIRCUIT = ("XBIAS vdd 0 ibias vrefp vrefn vcm ib1 ib2 bias",
           "XRINP inp vgp 0 sky130_fd_pr__res_high_po w=0.69 l=179.4",
           "XRINN inn vgn 0 sky130_fd_pr__res_high_po w=0.69 l=179.4",
           "XRES vdd 0 rst_n vgp vgn x1p x1n vcm ib1 ib2 t0 t1 t2 t3 t4 t5 t6 t7 resonator",
           "RDOUT dout 0 1meg",
           nodeset(""))
RFB = 39.8e3
RIN = 85e3

# 193 tone cycles in exactly 768 periods, after 5.6 time constants of a Q of 600
WINDOW = 768 * PERIOD
SETTLE = 4.0e-3
STEP = 20e-9


def closed_loop_swing():
    """Differential X1 amplitude of the tone for a full-scale input, from the loop model with |Q| = 500."""
    bits, _, states = loop.simulate(32768, 1.0, TONE * PERIOD, loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS,
                                    quality=500.0)
    x1 = states[4096:, 0]
    window = np.hanning(len(x1))
    spectrum = np.abs(np.fft.rfft(x1 * window)) / (window.sum() / 2)
    tone_bin = int(round(TONE * PERIOD * len(x1)))
    # one unit of the model's x1 is rfb/rin of the full scale, over the input weight
    return spectrum[tone_bin - 3:tone_bin + 4].max() * RFB / RIN * FULL_SCALE / loop.SINC_QUARTER


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    code, _, _ = search_trim(folder)
    swing = closed_loop_swing()
    print(f"trim_code = {code}")
    print(f"x1_target_mv = {1e3 * swing:.1f}")

    # the open resonator's gain at the tone, then the input that gives the closed-loop swing
    params = stimulus(supply, code, 1) | {"period": 1.0, "release": f"{16 * PERIOD}"}
    gain = run_deck(folder, "gain", params, ["ac lin 1 251302 251302",
                                            "let h = mag((v(x1p) - v(x1n)) / (v(inp) - v(inn)))",
                                            'echo "gain = $&h"'], circuit=CIRCUIT)["gain"]
    params["amplitude"] = swing / gain
    print(f"open_gain = {gain:.2f}")

    record = folder / "x1.txt"
    control = ["save v(x1p) v(x1n)", f"tran {STEP} {SETTLE + WINDOW} {SETTLE} {STEP}",
               "linearize v(x1p) v(x1n)", "let x1 = v(x1p) - v(x1n)", f"wrdata {record} x1"]
    run_deck(folder, "distortion", params, control, circuit=CIRCUIT, options=("klu", "reltol=1e-4"))
    time, (x1,) = read_columns(record, 1)
    keep = time >= SETTLE
    x1 = x1[keep][:int(round(WINDOW / STEP))]
    if len(x1) < int(round(WINDOW / STEP)):
        raise SimulationError("distortion: record shorter than the window")

    # coherent record, so each harmonic sits in one bin
    spectrum = np.abs(np.fft.rfft(x1 - x1.mean())) / (len(x1) / 2)
    cycles = round(TONE * WINDOW)
    fundamental, third = spectrum[cycles], spectrum[3 * cycles]
    alias = abs(3 * TONE - round(3 * TONE * PERIOD) / PERIOD)
    print(f"x1_tone_mv = {1e3 * fundamental:.1f}")
    print(f"hd3_db = {20 * np.log10(fundamental / third):.1f}")
    print(f"hd3_alias_khz = {alias / 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"distortion: {error}")
