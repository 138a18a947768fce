#!/usr/bin/env python3
"""Modulator bench: trim search on the resonator, then the whole circuit converting a -6 dBFS tone."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import blocks, model, tonefit  # noqa: E402
from giabandpassfir.decks import (BENCH_SETTLE_CYCLES, GUIDES, PERIOD, RESET_CYCLES, TONE, TOP,  # noqa: E402
                                  command_bench, count_feedback_errors, register_nodes, run_deck, search_trim,
                                  stimulus)
from giabandpassfir.measure import SimulationError, rail_margin, read_columns  # noqa: E402

# 512 cycles: in the model with each corner's parameters, one 512-cycle window's fitted
# tone spreads by 0.017, 0.014 and 0.048 dB rms at tt, ss and ff, and reads -0.457 dB at
# worst over 64 windows at ff_70c_1v98, against the 1 dB row (make record_spread on the
# sign-off run at f4529db). 1024 cycles took this bench past its 60 minutes at ss_0c_1v62
# on a loaded machine. The long runs outside ci set a longer record.
RECORD_CYCLES = int(os.environ.get("MODULATOR_RECORD", "512"))

OUTPUTS = ["xdut.xcore.x1p", "xdut.xcore.x1n", "xdut.xcore.xres.x2p", "xdut.xcore.xres.x2n"]
REGISTER = register_nodes("xdut.xcore")


def transient(folder, supply, code):
    start = (RESET_CYCLES + BENCH_SETTLE_CYCLES) * PERIOD
    stop = start + RECORD_CYCLES * PERIOD
    window = f"from={start} to={stop}"
    control = [
        "save i(vsup) " + " ".join(f"v({node})" for node in OUTPUTS + REGISTER),
        f"tran 10n {stop} 0 100n",
        f"meas tran isupply avg i(vsup) {window}",
    ]
    for index, node in enumerate(OUTPUTS):
        control += [f"meas tran top{index} max v({node}) {window}", f"meas tran bottom{index} min v({node}) {window}"]
    control += ["wrdata register.txt " + " ".join(f"v({node})" for node in REGISTER)]
    circuit = (TOP, GUIDES)
    values = run_deck(folder, "modulator", stimulus(supply, code, 0), control, circuit=circuit)
    wanted = ["isupply", *(f"{side}{index}" for side in ("top", "bottom") for index in range(len(OUTPUTS)))]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise SimulationError(f"modulator: the measures {missing} found nothing")
    tops = [values[f"top{index}"] for index in range(len(OUTPUTS))]
    bottoms = [values[f"bottom{index}"] for index in range(len(OUTPUTS))]
    return values, rail_margin(tops, bottoms, supply), start


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    code, (f0, quality), (low, high) = search_trim(folder)
    print(f"trim_code = {code}")
    print(f"f0_trim_khz = {f0 / 1e3:.4f}")
    print(f"f0_code0_khz = {low / 1e3:.4f}")
    print(f"f0_code511_khz = {high / 1e3:.4f}")
    print(f"q_trim = {quality:.1f}")

    # the model's block runs take two minutes, so they run beside the transient
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(transient, folder, supply, code)
        blocks_run = pool.submit(blocks.model_parameters, folder, supply, code)
        values, margin, start = whole.result()
        parameters, figures = blocks_run.result()

    print(f"idd_ua = {-values['isupply'] * 1e6:.2f}")
    print(f"ota_margin_v = {margin:.4f}")

    # every cycle from two after the reset release is checked
    time, waves = read_columns(folder / "register.txt", len(REGISTER))
    stray, wrong_taps, wrong_complements = count_feedback_errors(time, waves, supply, RESET_CYCLES + 2)
    print(f"register_stray_moves = {stray}")
    print(f"register_wrong_taps = {wrong_taps}")
    print(f"register_wrong_complements = {wrong_complements}")
    print(f"feedback_errors = {stray + wrong_taps + wrong_complements}")

    instants = start + PERIOD * np.arange(RECORD_CYCLES)
    bits = tonefit.sample_bits(time, waves[0], instants, supply / 2)
    np.savetxt(folder / "dout_bits.txt", bits, fmt="%d")
    print(f"record_cycles = {RECORD_CYCLES}")
    amplitude, _ = tonefit.fit_tone(bits, instants, TONE)
    print(f"tone_amplitude = {amplitude:.5f}")
    print(f"tone_error_db = {tonefit.tone_error_db(amplitude, 10 ** (-6 / 20)):.4f}")

    # the model on the same tone and window, with parameters from this corner's block runs
    for name, value in figures.items():
        print(f"model_{name} = {value:.6g}")
    modelled, model_instants = model.bench_record(RECORD_CYCLES, parameters, folder / "model")
    model_amplitude, _ = tonefit.fit_tone(modelled, model_instants, TONE)
    print(f"model_tone_amplitude = {model_amplitude:.5f}")
    print(f"model_error_db = {20 * math.log10(model_amplitude / amplitude):.4f}")


if __name__ == "__main__":
    command_bench("modulator", main, (model.ModelError,))
