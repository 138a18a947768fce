import numpy as np
import pytest

from giabandpassfir import spectrum

COUNT = 2 ** 16
TONE = 0.25 + 1 / 768
AMPLITUDE = 0.5
SIGMA = 0.05


def record(sigma, seed=7, extra=None):
    rng = np.random.default_rng(seed)
    n = np.arange(COUNT)
    signal = AMPLITUDE * np.cos(2 * np.pi * TONE * n + 0.3) + sigma * rng.standard_normal(COUNT)
    if extra is not None:
        signal += extra * np.cos(2 * np.pi * 0.27 * n)
    return signal


def expected_db(sigma):
    # white noise of variance sigma^2 puts sigma^2/128 into a band of fs/256
    return 10 * np.log10(AMPLITUDE ** 2 / 2 / (sigma ** 2 / 128))


def test_known_sndr():
    assert spectrum.sndr_db(record(SIGMA), TONE) == pytest.approx(expected_db(SIGMA), abs=1.0)


def test_double_noise_power_caught():
    doubled = spectrum.sndr_db(record(SIGMA * np.sqrt(2)), TONE)
    assert doubled == pytest.approx(expected_db(SIGMA) - 3.01, abs=1.0)
    assert abs(doubled - expected_db(SIGMA)) > 1.0


def test_out_of_band_ignored():
    plain = spectrum.sndr_db(record(SIGMA), TONE)
    assert spectrum.sndr_db(record(SIGMA, extra=1.0), TONE) == pytest.approx(plain, abs=0.05)


def test_bad_input_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db([], TONE)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(4096, np.nan), TONE)
    with pytest.raises(ValueError):
        spectrum.sndr_db(record(SIGMA), 0.3)


def test_dbfs_full_and_half_scale_and_bad_input():
    count = 4096
    index = np.arange(count)
    full = spectrum.dbfs(np.cos(2 * np.pi * 1000 / count * index))
    half = spectrum.dbfs(0.5 * np.cos(2 * np.pi * 1000 / count * index))
    assert full[1000] == pytest.approx(0.0, abs=1e-6)
    assert half[1000] == pytest.approx(-6.0206, abs=1e-3)
    assert full[1100] < -100
    with pytest.raises(ValueError):
        spectrum.dbfs([1.0, np.nan, -1.0])
    with pytest.raises(ValueError):
        spectrum.dbfs(np.ones((4, 4)))
