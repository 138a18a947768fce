import numpy as np
import pytest

from giabandpassfir import fitter, loop, spectrum, tonefit

TONE = 0.25 + 1 / 768
AMPLITUDE = 0.501


def coefficients(taps, delays):
    return fitter.fit_loop(loop.main_response(40, taps), delays, 32)


def test_pulse_response_known_samples():
    root = np.sqrt(2)
    expected = [0, 0, 1 / root, 0, -root, 0, root, 0, -root, 0]
    assert np.allclose(loop.pulse_response(10), expected, atol=1e-12)
    assert np.allclose(loop.pulse_response(12, tap=1)[2:], expected, atol=1e-12)
    assert np.allclose(loop.main_response(6)[[2, 4]], [1 / (4 * root), -3 / (4 * root)])


def test_transfer_matches_damped_response():
    frequency = np.array([0.05, 0.2, 0.3, 0.45])
    response = loop.main_response(3000, quality=20.0)
    z = np.exp(2j * np.pi * frequency)
    direct = [np.sum(response * zi ** -np.arange(3000.0)) for zi in z]
    assert np.allclose(loop.main_transfer(frequency, quality=20.0), direct, atol=1e-9)


def test_quality_sign():
    decaying = loop.pulse_response(60, quality=50.0)
    growing = loop.pulse_response(60, quality=-50.0)
    assert abs(decaying[-2]) < 0.9 * np.sqrt(2) < np.sqrt(2) / 0.9 < abs(growing[-2])


def test_detuning_moves_notch():
    k0, fast = coefficients(loop.FOUR_TAPS, loop.FOUR_DELAYS)
    frequency = np.linspace(0.24, 0.26, 8001)
    for detuning in (0.01, -0.005):
        gain = np.abs(fitter.ntf(frequency, k0, fast, loop.FOUR_DELAYS, detuning=detuning))
        assert frequency[np.argmin(gain)] == pytest.approx(0.25 * (1 + detuning), abs=1e-5)


def test_tap_gains_scale_taps():
    gains = [1.01, 0.98, 1.0, 1.02]
    expected = sum(g * f * loop.pulse_response(20, tap=k) for k, (g, f)
                   in enumerate(zip(gains, loop.FOUR_TAPS)))
    assert np.allclose(loop.main_response(20, tap_gains=gains), expected)


def test_four_taps_give_plain_bitstream():
    plain = loop.simulate(4096, AMPLITUDE, TONE, *coefficients(loop.PLAIN_TAPS, loop.PLAIN_DELAYS),
                          loop.PLAIN_DELAYS, loop.PLAIN_TAPS)
    four = loop.simulate(4096, AMPLITUDE, TONE, *coefficients(loop.FOUR_TAPS, loop.FOUR_DELAYS),
                         loop.FOUR_DELAYS)
    assert np.array_equal(plain[0], four[0])
    assert np.allclose(plain[1], four[1], atol=1e-9)
    assert 2.0 < np.abs(four[2]).max() < 3.0


def test_plain_coefficients_are_the_fit():
    k0, fast = coefficients(loop.PLAIN_TAPS, loop.PLAIN_DELAYS)
    assert k0 == pytest.approx(loop.PLAIN_K0, abs=1e-9)
    assert fast == pytest.approx(loop.PLAIN_FAST, abs=1e-9)


def test_fast_path_sign_flip_breaks_loop():
    plain = loop.simulate(4096, AMPLITUDE, TONE, *coefficients(loop.PLAIN_TAPS, loop.PLAIN_DELAYS),
                          loop.PLAIN_DELAYS, loop.PLAIN_TAPS)
    k0, fast = coefficients(loop.FOUR_TAPS, loop.FOUR_DELAYS)
    bits, _, states = loop.simulate(4096, AMPLITUDE, TONE, k0, -fast, loop.FOUR_DELAYS)
    assert np.abs(states).max() > 6
    assert not np.array_equal(bits, plain[0])


def test_input_gain_sets_tone():
    k0, fast = coefficients(loop.FOUR_TAPS, loop.FOUR_DELAYS)
    instants = np.arange(4096.0)
    for gain, expected_db in ((loop.SINC_QUARTER, 0.0), (1.0, 0.91)):
        bits, _, _ = loop.simulate(4096, AMPLITUDE, TONE, k0, fast, loop.FOUR_DELAYS,
                                   input_gain=gain)
        amplitude, _ = tonefit.fit_tone(bits[1024:], instants[1024:], TONE)
        assert 20 * np.log10(amplitude / AMPLITUDE) == pytest.approx(expected_db, abs=0.1)


def test_offset_sign():
    k0, fast = coefficients(loop.FOUR_TAPS, loop.FOUR_DELAYS)
    means = [loop.simulate(2048, AMPLITUDE, TONE, k0, fast, loop.FOUR_DELAYS,
                           offset=offset)[0].mean() for offset in (0.1, -0.1)]
    assert means[0] > 0.1 and means[1] < -0.1


def test_ideal_sndr():
    k0, fast = coefficients(loop.FOUR_TAPS, loop.FOUR_DELAYS)
    bits, _, _ = loop.simulate(2 ** 16, AMPLITUDE, TONE, k0, fast, loop.FOUR_DELAYS)
    assert 55 < spectrum.sndr_db(bits, TONE) < 75


def test_cleared_register_history():
    # every tap at -1 puts -(7 - 5 + 3 - 1)/12 on y and nothing on the FIR DAC
    _, y, states = loop.simulate(3, 0.0, TONE, loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS, reset_bit=-1.0)
    assert y[0] == pytest.approx(-1 / 3)
    assert np.allclose(states[1], 0.0)
    rest = loop.simulate(512, AMPLITUDE, TONE, loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS)[0]
    cleared = loop.simulate(512, AMPLITUDE, TONE, loop.FOUR_K0, loop.FOUR_FAST, loop.FOUR_DELAYS, reset_bit=-1.0)[0]
    assert not np.array_equal(rest, cleared)
