"""Block runs at one corner whose figures become the real-number model's parameters."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import loop, model
from .decks import (F0, FULL_SCALE, GUIDES, PERIOD, TONE, count_feedback_errors, register_nodes,
                    resonance_values, run_deck, run_plain, stimulus)
from .integrators import NODES, cut, resonator_with
from .measure import SimulationError, fast_path_errors, read_columns, swing_limit

# loop opened at the register input
IMPULSE_CORE = ("XDUT vdd 0 vrefp vrefn ibias inp inn clk rst_n t0 t1 t2 t3 t4 t5 t6 t7 t8 d q dout giabandpassfir_core",
                "VD sd 0 PWL({pattern})",
                "RD sd d 1k")
RELEASE_CYCLES = 4
FLIP = 16
SAMPLES = 12

# ngspice runs at once in one corner's block runs, each on one thread
BLOCK_WORKERS = 4

# away from the peak, where the input gain is read against the fitted resonator
GAIN_FREQUENCIES = (200e3, 300e3)


def pattern(bits, supply):
    """PWL points that set D a tenth of a cycle after each rising edge, as the comparator would."""
    points = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        edge = (RELEASE_CYCLES + index + 0.1) * PERIOD
        level = supply if bit > 0 else 0.0
        points += [(edge, points[-1][1]), (edge + 2e-9, level)]
    return " ".join(f"{time:.6g} {level:g}" for time, level in points)


def sampled_y(folder, name, supply, code, bits):
    """Node y just ahead of each rising edge after the flip, and the register's wrong bits."""
    first = RELEASE_CYCLES + FLIP + 1
    register = register_nodes("xdut")
    control = ["save v(xdut.yp) v(xdut.yn) " + " ".join(f"v({node})" for node in register),
               f"tran 10n {(first + SAMPLES) * PERIOD} 0 100n",
               f"wrdata {name}_register.txt " + " ".join(f"v({node})" for node in register),
               "let y = v(xdut.yp) - v(xdut.yn)"]
    # before the comparator's kickback
    control += [f"meas tran y{index} find y at={(first + index) * PERIOD - 5e-9}" for index in range(SAMPLES)]
    params = stimulus(supply, code, 1) | {"running": 0, "release": f"{RELEASE_CYCLES * PERIOD}", "amplitude": 0}
    circuit = (IMPULSE_CORE[0], IMPULSE_CORE[1].format(pattern=pattern(bits, supply)), IMPULSE_CORE[2], GUIDES)
    values = run_deck(folder, name, params, control, circuit=circuit)
    missing = [index for index in range(SAMPLES) if f"y{index}" not in values]
    if missing:
        raise SimulationError(f"{name}: no sample of y at {missing}")
    time, waves = read_columns(Path(folder) / f"{name}_register.txt", len(register))
    errors = sum(count_feedback_errors(time, waves, supply, RELEASE_CYCLES + 2))
    return np.array([values[f"y{index}"] for index in range(SAMPLES)]), errors


def impulse_records(folder, supply, code):
    """Node y with one decision flipped and without it, run side by side, and the flip's sign."""
    # an idle bitstream of the ideal loop keeps every state in range
    bits, _, _ = loop.simulate(FLIP + SAMPLES + 1, 0.0, 0.25, loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS)
    flipped = bits.copy()
    flipped[FLIP] = -flipped[FLIP]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(sampled_y, folder, name, supply, code, pattern_bits)
                for name, pattern_bits in (("flipped", flipped), ("base", bits))]
        (flipped_y, flipped_errors), (base_y, base_errors) = [run.result() for run in runs]
    return flipped_y - base_y, 2.0 * flipped[FLIP], flipped_errors + base_errors


def impulse_fit(records, detuning, quality):
    """k0 and the fast-path taps at node y (volts) from impulse_records, for the resonator at this corner."""
    change, step, feedback_errors = records
    main_path = loop.main_response(SAMPLES + 2, detuning=detuning, quality=quality)
    k0, fast, errors, residual = fast_path_errors(change, main_path, loop.FOUR_DELAYS, step,
                                                  loop.FOUR_K0, loop.FOUR_FAST)
    return {"k0": k0, "fast": fast, "errors": errors, "residual": residual, "feedback_errors": feedback_errors}


def in_place(folder, supply, code, name="in_place"):
    """f0, Q and the gains around the resonator in place, from one AC run at this corner."""
    extra = [
        "let source = v(sinp) - v(sinn)",
        "let x1 = v(xdut.xcore.x1p) - v(xdut.xcore.x1n)",
        "let x2 = v(xdut.xcore.xres.x2p) - v(xdut.xcore.xres.x2n)",
        "let y = v(xdut.xcore.yp) - v(xdut.xcore.yn)",
        "let y_real = real(y / source)",
        "let y_imag = imag(y / source)",
        "let y_per_x1 = mag(y / x1)",
        "let x2_per_x1 = mag(x2 / x1)",
        "let x1_per_source = mag(x1 / source)",
        f"meas ac y_per_x1_tone find y_per_x1 at={TONE}",
        f"meas ac x2_per_x1_tone find x2_per_x1 at={TONE}",
        f"meas ac x1_per_source_tone find x1_per_source at={TONE}",
    ]
    for index, frequency in enumerate(GAIN_FREQUENCIES):
        extra += [f"meas ac y_real{index} find y_real at={frequency}",
                  f"meas ac y_imag{index} find y_imag at={frequency}"]
    (f0, quality), values = resonance_values(folder, code, supply, extra=extra, name=name)
    wanted = ["y_per_x1_tone", "x2_per_x1_tone", "x1_per_source_tone",
              *(f"y_{part}{index}" for part in ("real", "imag") for index in range(len(GAIN_FREQUENCIES)))]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SimulationError(f"{name}: the measures {missing} found nothing")
    y_per_source = [complex(values[f"y_real{index}"], values[f"y_imag{index}"])
                    for index in range(len(GAIN_FREQUENCIES))]
    return {"f0": f0, "quality": quality, "y_per_source": y_per_source,
            "y_per_x1": values["y_per_x1_tone"], "x2_per_x1": values["x2_per_x1_tone"],
            "x1_per_source": values["x1_per_source_tone"]}


def input_gain(y_per_source, k0, detuning, quality, frequencies=GAIN_FREQUENCIES):
    """The model's input weight: y per volt of source against k0 times the fitted resonator.

    The model's y follows k0 H(s) u with u in units of full scale, so the weight is
    FULL_SCALE y/source / (k0 H). Returns the mean and the largest share of its imaginary part.
    """
    w = loop.W0 * (1 + detuning)
    ratios = []
    for measured, frequency in zip(y_per_source, frequencies):
        s = 2j * np.pi * frequency * PERIOD
        resonator = w * s / (s * s + s * w / quality + w * w)
        ratios.append(FULL_SCALE * measured / (k0 * resonator))
    ratios = np.array(ratios)
    return float(ratios.real.mean()), float(np.abs(ratios.imag / ratios.real).max())


def comparator_offset(folder):
    """Trip point of the comparator in volts (q turns high above it), by successive approximation."""
    values = run_plain(folder, "offset", "benches/offset.sp")
    if "cmp_offset_mv" not in values:
        raise SimulationError("offset: no trip point printed")
    return values["cmp_offset_mv"] * 1e-3


def ota_offset_at_y(folder):
    """OTA2's offset as it reaches node Y, v(yp) - v(yn) in volts, signed."""
    values = run_plain(folder, "ota_offset", "benches/ota_offset.sp")
    if "y_offset_mv" not in values:
        raise SimulationError("ota_offset: no offset at node Y printed")
    return values["y_offset_mv"] * 1e-3


def decision_offset(y_offset, trip):
    """The model's offset at node Y, in volts, from OTA2's offset there and the comparator's trip point.

    The comparator's INP is YP and Q drives D, so D = 1 once v(yp) - v(yn) = y + y_offset
    exceeds the trip point, and the model's test y + offset >= 0 takes y_offset - trip.
    """
    return y_offset - trip


def array_weights(folder):
    """FIR and fast-path tap weights of the array in units of one pair (design +-1 and 7, -5, 3, -1)."""
    values = run_plain(folder, "array", "benches/array.sp")
    names = [f"weight_{path}{k}" for path in ("fir", "fast") for k in range(4)]
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"array: {missing} not printed")
    return (np.array([values[f"weight_fir{k}"] for k in range(4)]),
            np.array([values[f"weight_fast{k}"] for k in range(4)]))


def ota_swing(folder, supply, code, which, threshold=0.005, top=27e-6, step=3e-6):
    """Differential output that OTA which reaches before its virtual ground moves by threshold.

    A current pushed out of the next virtual ground drives the output off VCM in a DC sweep,
    with the OTA's inputs cut from their nets (the loop stays closed at DC through the cut).
    The sweep runs from -top through zero to +top. ngspice can step onto another branch of the
    DC solution on the way, and swing_limit passes over such points. Each point of this deck
    costs seconds under the sign-off's settings, so the step stays coarse (doc/failures.rst).
    """
    node = NODES[which]
    name = f"swing{which}"
    (push_from, push_to), (gp, gn), (op, on) = node["push"], node["ground"], node["out"]
    lines = cut(which, [f"ipush {push_from} {push_to} dc 0"])
    cell = NODES[which]["ota"].rsplit(".", 1)[0]
    control = [f"dc i.{cell}.ipush {-top} {top} {step}",
               f"wrdata {name}.txt v({op})-v({on}) v({gp})-v({gn})"]
    run_deck(folder, name, stimulus(supply, code, 1), control, parents=resonator_with(folder, name, lines))
    push, (output, error) = read_columns(Path(folder) / f"{name}.txt", 2)
    return swing_limit(output, error, threshold, centre=int(np.argmin(np.abs(push))))


def noise_output(folder, supply, code):
    """.noise of the resonator in place at x1 near the tone, V/rtHz differential.

    The combined models give res_high_po and res_generic_nd their thermal noise, so the
    resistors, the T-networks and the OTAs' noise gain are all in it, and nothing is added.
    """
    control = [f"noise v(xdut.xcore.x1p, xdut.xcore.x1n) vinp lin 3 {TONE - 200} {TONE + 200}",
               "setplot noise1",
               "let output = mean(onoise_spectrum)",
               'echo "onoise_density = $&output"']
    values = run_deck(folder, "noise", stimulus(supply, code, 1), control, options=())
    if "onoise_density" not in values:
        raise SimulationError("noise: no output density printed")
    return values["onoise_density"]


def noise_density(folder, supply, code, x1_per_source):
    """Input-referred noise density at the source (V^2/Hz, differential), through the AC gain to x1."""
    return (noise_output(folder, supply, code) / x1_per_source) ** 2


def detuning_of(f0):
    return f0 / F0 - 1


def model_parameters(folder, supply, code, *, seed=1):
    """The real-number model's parameters from this corner's block runs at the trim code.

    y, the fast-path taps and the offset stay in volts at node Y, because the model only
    takes the sign of y. Returns the parameters and the figures they came from.
    """
    # every block run needs only the code, so they go side by side
    with ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
        runs = {"resonator": pool.submit(in_place, folder, supply, code),
                "impulse": pool.submit(impulse_records, folder, supply, code),
                "trip": pool.submit(comparator_offset, folder),
                "y_offset": pool.submit(ota_offset_at_y, folder),
                "array": pool.submit(array_weights, folder),
                "swing1": pool.submit(ota_swing, folder, supply, code, 1),
                "swing2": pool.submit(ota_swing, folder, supply, code, 2),
                "noise": pool.submit(noise_output, folder, supply, code)}
        done = {name: run.result() for name, run in runs.items()}

    resonator = done["resonator"]
    detuning = detuning_of(resonator["f0"])
    path = impulse_fit(done["impulse"], detuning, resonator["quality"])
    gain, gain_imaginary = input_gain(resonator["y_per_source"], path["k0"], detuning, resonator["quality"])
    trip, y_offset = done["trip"], done["y_offset"]
    fir, _ = done["array"]

    # each OTA output limit in the units of its own state
    x1_volts = abs(path["k0"]) / resonator["y_per_x1"]
    x2_volts = x1_volts * resonator["x2_per_x1"]
    swings = (done["swing1"], done["swing2"])
    limit = min(swings[0] / x1_volts, swings[1] / x2_volts)

    density = (done["noise"] / resonator["x1_per_source"]) ** 2
    # a level held for one cycle reaches fs/4 at sinc(1/4) of its rms
    noise_rms = np.sqrt(density / (2 * PERIOD)) / FULL_SCALE / np.sinc(0.25)

    parameters = model.Parameters(
        input_gain=gain, detuning=detuning, quality=resonator["quality"], k0=float(path["k0"]),
        fast=tuple(float(tap) for tap in path["fast"]), fir_gains=tuple(float(abs(weight)) for weight in fir),
        offset=decision_offset(y_offset, trip), limit=float(limit), noise_rms=float(noise_rms), seed=seed)
    figures = {"f0_khz": resonator["f0"] / 1e3, "q": resonator["quality"], "k0_volts": path["k0"],
               "input_gain": gain, "input_gain_imaginary": gain_imaginary, "comparator_trip_mv": 1e3 * trip,
               "ota2_offset_at_y_mv": 1e3 * y_offset, "decision_offset_mv": 1e3 * decision_offset(y_offset, trip),
               "x1_volts_per_unit": x1_volts, "ota1_swing_v": swings[0], "ota2_swing_v": swings[1],
               "limit_units": limit, "noise_density_nv": 1e9 * np.sqrt(density), "noise_rms": noise_rms,
               "impulse_feedback_errors": path["feedback_errors"], "fit_residual_pct": path["residual"]}
    figures |= {f"fast{k}_volts": tap for k, tap in enumerate(path["fast"])}
    figures |= {f"fast{k}_error_pct": error for k, error in enumerate(path["errors"])}
    figures |= {f"fir{k}_weight": abs(weight) for k, weight in enumerate(fir)}
    return parameters, figures
