import json
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from giabandpassfir import loop, model, sndr

CASES = Path(__file__).parent / "cases"
LONG = model.SETTLE_CYCLES + sndr.RECORD


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    # Icarus must be there, so a missing tool fails here and nothing is skipped
    path = tmp_path_factory.mktemp("model")
    model.compile_model(path)
    return path


def loop_bits(count, parameters=model.Parameters(), tone=model.Tone()):
    """loop.simulate from the same release edge and cleared register as the model."""
    return loop.simulate(count, tone.amplitude, tone.frequency, parameters.k0, parameters.fast,
                         loop.FOUR_DELAYS, phase=tone.phase + 2 * np.pi * tone.frequency * parameters.release,
                         input_gain=parameters.input_gain, tap_gains=parameters.fir_gains,
                         offset=parameters.offset, detuning=parameters.detuning,
                         quality=parameters.quality, reset_bit=-1.0)[0]


def test_ideal_bits_match_loop(folder):
    for phase in sndr.PHASES:
        tone = model.Tone(phase=phase)
        assert np.array_equal(model.run(4096, tone=tone, folder=folder), loop_bits(4096, tone=tone))


def test_offset_adds_to_y(folder):
    # the cleared register puts sum(fast) = -1/3 on y at the release edge, with no input
    silent = model.Tone(amplitude=0.0)
    assert model.run(4, model.Parameters(offset=0.34), silent, folder)[0] == 1
    assert model.run(4, model.Parameters(offset=0.32), silent, folder)[0] == -1


def test_sixteen_phases_over_a_whole_period():
    assert len(sndr.PHASES) == 16
    assert sndr.PHASES[0] == 0 and np.allclose(np.diff(sndr.PHASES), np.pi / 8)


def test_worst_sndr_takes_every_phase(folder):
    phases = (0.0, 2.1)
    worst, figures = model.worst_sndr(phases=phases, folder=folder, workers=2)
    expected = [sndr.bitstream_sndr_db(model.settled(tone=model.Tone(phase=phase), folder=folder)) for phase in phases]
    assert figures == expected and worst == min(expected)


def test_circuit_errors_match_loop(folder):
    cases = [
        model.Parameters(quality=500.0, detuning=0.0126),
        model.Parameters(quality=-3000.0, detuning=-0.0243, offset=0.02),
        model.Parameters(k0=1.02 * loop.FOUR_K0, fir_gains=(1.01, 0.98, 1.0, 1.02), input_gain=1.0),
        model.Parameters(release=1),
    ]
    for parameters in cases:
        assert np.array_equal(model.run(4096, parameters, folder=folder), loop_bits(4096, parameters))


def test_sndr_matches_loop(folder):
    modelled = sndr.bitstream_sndr_db(model.run(LONG, folder=folder)[model.SETTLE_CYCLES:])
    expected = sndr.bitstream_sndr_db(loop_bits(LONG)[model.SETTLE_CYCLES:])
    assert modelled == pytest.approx(expected, abs=0.5)
    assert modelled > 55


def test_fast_tap_sign_swap_costs_sndr(folder):
    fast = list(loop.FOUR_FAST)
    fast[2] = -fast[2]
    swapped = replace(model.Parameters(), fast=tuple(fast))
    design = sndr.bitstream_sndr_db(model.run(LONG, folder=folder)[model.SETTLE_CYCLES:])
    broken = sndr.bitstream_sndr_db(model.run(LONG, swapped, folder=folder)[model.SETTLE_CYCLES:])
    assert broken < design - 5


def test_jitter_repeats(folder):
    jittered = model.Parameters(jitter_rms=0.01, seed=5)
    first = model.run(4096, jittered, folder=folder)
    assert np.array_equal(first, model.run(4096, jittered, folder=folder))
    assert not np.array_equal(first, model.run(4096, folder=folder))
    assert not np.array_equal(first, model.run(4096, replace(jittered, seed=6), folder=folder))


def test_jitter_level(folder):
    # a falling edge moved by d T leaves an error charge of d times the FIR level step. The
    # charges are white because d is, and they reach the band 1/sinc(1/4) stronger than a held level.
    sigma = 0.05
    width = sndr.BAND[1] - sndr.BAND[0]
    ideal = sndr.bitstream_sndr_db(model.run(LONG, folder=folder)[model.SETTLE_CYCLES:])
    figures, expected = [], []
    for seed in (1, 2):
        bits = model.run(LONG, model.Parameters(jitter_rms=sigma, seed=seed), folder=folder)
        level = sum(weight * np.roll(bits, 2 * k) for k, weight in enumerate(loop.FOUR_TAPS))
        steps = np.mean(np.diff(level[model.SETTLE_CYCLES:]) ** 2)
        jitter = steps * sigma ** 2 / loop.SINC_QUARTER ** 2 * 2 * width / (sndr.AMPLITUDE ** 2 / 2)
        expected.append(-10 * np.log10(jitter + 10 ** (-ideal / 10)))
        figures.append(sndr.bitstream_sndr_db(bits[model.SETTLE_CYCLES:]))
    assert np.mean(figures) == pytest.approx(np.mean(expected), abs=0.5)


def test_noise_level(folder):
    # the level held over each cycle reaches the output through sinc(1/4), the tone does not
    sigma = 0.1
    width = sndr.BAND[1] - sndr.BAND[0]
    expected = 10 * np.log10(sndr.AMPLITUDE ** 2 / 2 / (loop.SINC_QUARTER ** 2 * sigma ** 2 * 2 * width))
    figures = [sndr.bitstream_sndr_db(model.run(LONG, model.Parameters(noise_rms=sigma, seed=seed),
                                                folder=folder)[model.SETTLE_CYCLES:]) for seed in (1, 2, 3)]
    assert np.mean(figures) == pytest.approx(expected, abs=0.5)
    assert figures[0] != figures[1]


def test_limit_clips_states(folder):
    design = model.run(2048, folder=folder)
    assert np.array_equal(design, model.run(2048, model.Parameters(limit=10.0), folder=folder))
    assert not np.array_equal(design, model.run(2048, model.Parameters(limit=1.0), folder=folder))


def test_parameter_file_is_checked(folder):
    text = (CASES / "model_parameters.txt").read_text()
    assert np.array_equal(model.execute(text, 256, folder), model.run(256, folder=folder))
    for name in ("unknown", "missing", "garbled", "twice"):
        with pytest.raises(model.ModelError):
            model.execute((CASES / f"model_parameters_{name}.txt").read_text(), 256, folder)
    with pytest.raises(model.ModelError):
        model.execute(text, 300, folder)


def test_bad_values_raise():
    with pytest.raises(ValueError):
        model.settings(256, model.Parameters(), model.Tone(amplitude=np.nan))
    with pytest.raises(ValueError):
        model.settings(256, model.Parameters(offset=np.inf), model.Tone())
    with pytest.raises(ValueError):
        model.settings(256, model.Parameters(fast=(1.0, 2.0, 3.0)), model.Tone())
    with pytest.raises(ValueError):
        model.settings(0, model.Parameters(), model.Tone())
    with pytest.raises(ValueError):
        model.settings(256, model.Parameters(release=0), model.Tone())
    with pytest.raises(ValueError):
        model.settings(256, model.Parameters(seed=1.5), model.Tone())


def test_garbled_bit_files_raise():
    for name in ("short", "garbled"):
        with pytest.raises(model.ModelError):
            model.read_bits(CASES / f"model_bits_{name}.txt", 256)


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path / "model")


def test_parameters_from_json():
    expected = model.Parameters(quality=-3000.0, detuning=-0.0243, offset=0.02)
    assert model.parameters_from_json(CASES / "model_parameters.json") == expected


def test_bad_parameter_json_raises(tmp_path):
    for name in ("missing", "garbled"):
        with pytest.raises(ValueError):
            model.parameters_from_json(CASES / f"model_parameters_{name}.json")
    with pytest.raises(ValueError):
        model.parameters_from_json(tmp_path / "absent.json")

    good = json.loads((CASES / "model_parameters.json").read_text())
    for name, value in (("fast", [1.0, 2.0, 3.0]), ("k0", "-0.47"), ("seed", 1.5), ("release", True),
                        ("offset", float("nan")), ("unknown", 1.0)):
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(good | {name: value}))
        with pytest.raises(ValueError):
            model.parameters_from_json(path)


def test_plain_loop_matches_loop(folder):
    # the model's FIR weights are fir_gain / 4, so a gain of 4 on the first tap gives the NRZ level
    parameters = model.plain()
    tone = model.Tone(phase=2.1)
    expected = loop.simulate(4096, tone.amplitude, tone.frequency, loop.PLAIN_K0, loop.PLAIN_FAST, loop.PLAIN_DELAYS,
                             taps=loop.PLAIN_TAPS, phase=tone.phase + 2 * np.pi * tone.frequency * parameters.release,
                             reset_bit=-1.0)[0]
    assert np.array_equal(model.run(4096, parameters, tone, folder=folder), expected)


def test_bench_record_is_the_loop_beside_the_bench(folder):
    from giabandpassfir import tonefit
    from giabandpassfir.decks import BENCH_SETTLE_CYCLES, PERIOD, RESET_CYCLES, TONE
    bits, instants = model.bench_record(512, model.Parameters(), folder)
    # the bench's sine, and the record one bit before BENCH_SETTLE_CYCLES from the release
    tone = model.Tone(amplitude=10 ** (-6 / 20), frequency=TONE * PERIOD, phase=-np.pi / 2)
    expected = loop_bits(BENCH_SETTLE_CYCLES + 512, tone=tone)[BENCH_SETTLE_CYCLES - 1:BENCH_SETTLE_CYCLES + 511]
    assert np.array_equal(bits, expected)
    assert instants[0] == pytest.approx((RESET_CYCLES + BENCH_SETTLE_CYCLES) * PERIOD)
    assert np.allclose(np.diff(instants), PERIOD) and len(instants) == 512
    amplitude, _ = tonefit.fit_tone(bits, instants, TONE)
    assert abs(20 * np.log10(amplitude / 10 ** (-6 / 20))) < 0.5
