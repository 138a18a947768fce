#!/usr/bin/env python3
"""Impulse bench: the loop opened at the register input, one decision flipped, node Y sampled and fitted."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import loop  # noqa: E402
from giabandpassfir.decks import (F0, GUIDES, PERIOD, count_feedback_errors, register_nodes,  # noqa: E402
                                  resonance, run_deck, search_trim, stimulus)
from giabandpassfir.measure import SimulationError, fast_path_errors, read_columns  # noqa: E402

CORE = ("XDUT vdd 0 vrefp vrefn ibias inp inn clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 d q dout giabandpassfir_core",
        "VD sd 0 PWL({pattern})",
        "RD sd d 1k")
RELEASE_CYCLES = 4
FLIP = 40
SAMPLES = 12


def pattern(bits, supply):
    """PWL points that set D a tenth of a cycle after each rising edge, as the comparator would."""
    points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        edge = (RELEASE_CYCLES + index + 0.1) * PERIOD
        level = supply if bit > 0 else 0.0
        points += [(edge, points[-1][1]), (edge + 2e-9, level)]
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def sampled_y(folder, name, supply, code, bits):
    first = RELEASE_CYCLES + FLIP + 1
    register = register_nodes("xdut")
    control = ["save v(xdut.yp) v(xdut.yn) " + " ".join(f"v({node})" for node in register),
               f"tran 10n {(first + SAMPLES) * PERIOD} 0 100n",
               f"wrdata {name}_register.txt " + " ".join(f"v({node})" for node in register),
               "let y = v(xdut.yp) - v(xdut.yn)"]
    # just ahead of each rising edge, where the comparator takes y, and before its kickback
    control += [f"meas tran y{index} find y at={(first + index) * PERIOD - 5e-9}" for index in range(SAMPLES)]
    params = stimulus(supply, code, 1) | {"running": 0, "release": f"{RELEASE_CYCLES * PERIOD}", "amplitude": 0}
    circuit = (CORE[0], CORE[1].format(pattern=pattern(bits, supply)), CORE[2], GUIDES)
    values = run_deck(folder, name, params, control, circuit=circuit)
    missing = [index for index in range(SAMPLES) if f"y{index}" not in values]
    if missing:
        raise SimulationError(f"{name}: no sample of y at {missing}")
    time, waves = read_columns(Path(folder) / f"{name}_register.txt", len(register))
    errors = sum(count_feedback_errors(time, waves, supply, RELEASE_CYCLES + 2))
    return np.array([values[f"y{index}"] for index in range(SAMPLES)]), errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    code, _, _ = search_trim(folder)

    # the main-path basis takes the resonator as it is at this corner, after the static trim
    f0, quality = resonance(folder, code, supply)
    detuning = f0 / F0 - 1
    print(f"detune_pct = {100 * detuning:.3f}")

    # an idle bitstream of the ideal loop keeps every state in range
    bits, _, _ = loop.simulate(FLIP + SAMPLES + 1, 0.0, 0.25, loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS)
    flipped = bits.copy()
    flipped[FLIP] = -flipped[FLIP]
    flipped_y, flipped_errors = sampled_y(folder, "flipped", supply, code, flipped)
    base_y, base_errors = sampled_y(folder, "base", supply, code, bits)
    change = flipped_y - base_y
    print(f"feedback_errors = {flipped_errors + base_errors}")

    main_path = loop.main_response(SAMPLES + 2, detuning=detuning, quality=quality)
    k0, fast, errors, residual = fast_path_errors(change, main_path, loop.FOUR_DELAYS, 2.0 * flipped[FLIP],
                                                  loop.FOUR_K0, loop.FOUR_FAST)
    print(f"k0_volts = {k0:.6g}")
    for index, (tap, error) in enumerate(zip(fast, errors)):
        print(f"fc{index}_ratio = {tap / k0:.4f}")
        print(f"fc_error_pct = {error:.2f}")
    print(f"fit_residual_pct = {residual:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"impulse: {error}")
