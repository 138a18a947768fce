import numpy as np
import pytest

from giabandpassfir import fitter, loop

FREQUENCIES = np.linspace(0, 0.5, 64)
DESIGN_FAST = np.array([-7, 5, -3, 1]) / 12


def four_tap_fit():
    return fitter.fit_loop(loop.main_response(40), loop.FOUR_DELAYS, 32)


def ntf_error(k0, fast):
    fitted = fitter.ntf(FREQUENCIES, k0, fast, loop.FOUR_DELAYS)
    return np.abs(fitted - fitter.target_ntf(FREQUENCIES)).max()


def test_unity_dac_known_answer():
    k0, fast = fitter.fit_loop(loop.main_response(40, loop.PLAIN_TAPS), loop.PLAIN_DELAYS, 32)
    assert k0 == pytest.approx(-np.sqrt(2) / 3, abs=1e-3)
    assert fast == pytest.approx([-1 / 3], abs=1e-3)


def test_four_taps_known_answer():
    k0, fast = four_tap_fit()
    assert k0 == pytest.approx(-np.sqrt(2) / 3, abs=1e-3)
    assert fast == pytest.approx(DESIGN_FAST, abs=1e-3)


def test_fitted_loop_matches_target_ntf():
    assert 0.25 not in FREQUENCIES
    assert ntf_error(*four_tap_fit()) < 0.01


@pytest.mark.parametrize("index", range(5))
def test_sign_swap_fails(index):
    k0, fast = four_tap_fit()
    if index == 0:
        k0 = -k0
    else:
        fast = fast.copy()
        fast[index - 1] = -fast[index - 1]
    assert ntf_error(k0, fast) > 0.01


def test_target_responses_agree():
    loop_response = fitter.target_loop_response(12)
    assert np.allclose(loop_response[[2, 4, 6]], [-2 / 3, 2 / 3, -2 / 3])
    frequency = np.array([0.1, 0.3])
    z = np.exp(2j * np.pi * frequency)
    assert np.allclose(fitter.target_ntf(frequency), 1 / (1 - (2 / 3) * z ** -2 / (1 + z ** -2)))


def measured_step(k0, fast, volts_per_unit=0.156):
    n = np.arange(1, 13)
    main = loop.main_response(16)
    loop_response = k0 * main[n] + sum(c * (n == d) for c, d in zip(fast, loop.FOUR_DELAYS))
    return -2 * volts_per_unit * loop_response


def test_measured_step_recovers_ratios():
    k0, fast = fitter.fit_measured(measured_step(-np.sqrt(2) / 3, DESIGN_FAST),
                                   loop.main_response(16), loop.FOUR_DELAYS)
    assert k0 == pytest.approx(-0.156 * np.sqrt(2) / 3, rel=1e-9)
    assert fast / k0 == pytest.approx(DESIGN_FAST / (-np.sqrt(2) / 3), rel=1e-9)


def test_measured_step_signs():
    samples = measured_step(-np.sqrt(2) / 3, DESIGN_FAST)
    assert samples[[1, 3, 5, 7]] == pytest.approx(0.156 * np.array([4, -4, 4, -4]) / 3)
    k0, fast = fitter.fit_measured(measured_step(-np.sqrt(2) / 3, -DESIGN_FAST),
                                   loop.main_response(16), loop.FOUR_DELAYS)
    assert np.all(np.sign(fast / k0) == -np.sign(DESIGN_FAST / -np.sqrt(2)))


def test_measured_input_checked():
    main = loop.main_response(16)
    with pytest.raises(ValueError):
        fitter.fit_measured([0.1, np.nan, 0.2, 0.1, 0.0, 0.3], main, loop.FOUR_DELAYS)
    with pytest.raises(ValueError):
        fitter.fit_measured([0.1, 0.2, 0.3], main, loop.FOUR_DELAYS)
    with pytest.raises(ValueError):
        fitter.fit_measured(np.ones(20), main, loop.FOUR_DELAYS)
    with pytest.raises(ValueError):
        fitter.fit_loop([], loop.FOUR_DELAYS)
