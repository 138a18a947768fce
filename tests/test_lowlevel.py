from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from giabandpassfir import lowlevel, model, sndr

INDEX = np.arange(sndr.RECORD)
NEGATIVE_Q = Path(__file__).parent / "cases" / "model_parameters_tt_q_negative.json"


def dithered(amplitude, seed=0):
    # a uniform dither before the sign leaves the tone's mean exactly the input
    dither = np.random.default_rng(seed).uniform(-1.0, 1.0, sndr.RECORD)
    return np.where(amplitude * np.cos(2 * np.pi * sndr.TONE * INDEX + 0.4) + dither >= 0, 1.0, -1.0)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model.compile_model(path)
    return path


@pytest.mark.parametrize("first", [1.0, -1.0])
def test_steady_and_alternating_records_are_held(first):
    steady = np.full(sndr.RECORD, first)
    alternating = first * (-1.0) ** INDEX
    for bits in (steady, alternating):
        assert lowlevel.held(bits)
        assert lowlevel.tone_error_db(bits, 1e-3) is None


def test_one_bit_off_is_not_held():
    for bits in (np.ones(sndr.RECORD), (-1.0) ** INDEX):
        for index in (0, sndr.RECORD // 2, sndr.RECORD - 1):
            broken = bits.copy()
            broken[index] = -broken[index]
            assert not lowlevel.held(broken)
    # alternating at fs/4 is the carrier, not a held state
    assert not lowlevel.held(np.repeat([1.0, -1.0], 2).tolist() * (sndr.RECORD // 4))


def test_known_tone_and_its_sign():
    bits = dithered(0.5)
    assert lowlevel.tone_error_db(bits, 0.5) == pytest.approx(0.0, abs=0.2)
    # a tone twice the input reads +6 dB, and half the input -6 dB
    assert lowlevel.tone_error_db(bits, 0.25) == pytest.approx(6.02, abs=0.2)
    assert lowlevel.tone_error_db(bits, 1.0) == pytest.approx(-6.02, abs=0.2)


def test_model_tone_and_hold(folder):
    # design parameters: the tone at -20 dBFS, and a bitstream held at -60 dBFS
    amplitude = lowlevel.amplitude_of(-20)
    bits = model.settled(tone=model.Tone(amplitude, phase=sndr.PHASES[3]), folder=folder)
    assert lowlevel.tone_error_db(bits, amplitude) == pytest.approx(0.0, abs=0.2)
    assert lowlevel.tone_error_db(bits, amplitude / 2) == pytest.approx(6.02, abs=0.2)
    errors = lowlevel.phase_errors(model.Parameters(), -60, phases=sndr.PHASES[:2], folder=folder, workers=2)
    assert errors == [None, None]


def test_summary_counts_and_range_in_either_order():
    for errors in ([0.3, -0.5, None], [None, -0.5, 0.3]):
        assert lowlevel.summary(errors) == lowlevel.Summary(0, 1, -0.5, 0.3)
    for errors in ([1.5, None, -2.0, 0.2], [0.2, -2.0, None, 1.5]):
        assert lowlevel.summary(errors) == lowlevel.Summary(2, 1, -2.0, 1.5)
    assert lowlevel.summary([1.0, -1.0]).misses == 0
    assert lowlevel.summary([-np.inf, 0.0]).misses == 1
    assert lowlevel.summary([None] * 16) == lowlevel.Summary(0, 16, None, None)


def test_bad_records_raise():
    bad = [None, [], "+1 -1", np.ones(63), np.zeros(sndr.RECORD), np.full(sndr.RECORD, 2.0),
           np.ones((2, 512)), np.append(np.ones(511), np.nan), np.full(4096, "x")]
    for bits in bad:
        with pytest.raises(ValueError):
            lowlevel.held(bits)
        with pytest.raises(ValueError):
            lowlevel.tone_error_db(bits, 0.5)
    for amplitude in (0.0, -0.5, np.nan, np.inf):
        with pytest.raises(ValueError):
            lowlevel.tone_error_db(dithered(0.5), amplitude)


def test_bad_errors_raise():
    for errors in ([], None, [np.nan], ["0.5"], [True], [0.2, "held"]):
        with pytest.raises(ValueError):
            lowlevel.summary(errors)


def test_negative_q_misses_both_levels(folder):
    # tt_27c_1v80 before Rz was split, Q = -3137. Every one of the sixteen phases misses at both
    # levels there (+10 dB at -50 dBFS, +20 dB at -60 dBFS), so two phases a level show it. The
    # same part with the resonator lossy must hold its bitstream or keep the tone.
    negative = model.parameters_from_json(NEGATIVE_Q)
    assert negative.quality < -3000 and negative.noise_rms > 0
    lossy = replace(negative, quality=-negative.quality)
    cases = [(parameters, model.Tone(lowlevel.amplitude_of(level), phase=phase))
             for parameters in (negative, lossy) for level in lowlevel.LEVELS for phase in (0.0, np.pi)]
    errors = [lowlevel.tone_error_db(bits, tone.amplitude)
              for bits, (_, tone) in zip(model.records(cases, folder), cases)]
    found = [lowlevel.summary(errors[index:index + 2]) for index in range(0, len(errors), 2)]
    for level in found[:2]:
        assert level.misses == 2 and level.lowest > 5
    for level in found[2:]:
        assert level.misses == 0
