import numpy as np
import pytest

from giabandpassfir import sndr

SEEDS = range(8)
INDEX = np.arange(sndr.RECORD)
WIDTH = sndr.BAND[1] - sndr.BAND[0]


def tone(amplitude=0.5, phase=0.4):
    return amplitude * np.cos(2 * np.pi * sndr.TONE * INDEX + phase)


def noisy(sigma, seed):
    return tone() + sigma * np.random.default_rng(seed).standard_normal(sndr.RECORD)


def dithered(amplitude, seed):
    # a uniform dither before the sign leaves white error of variance 1 - amplitude^2/2
    dither = np.random.default_rng(seed).uniform(-1.0, 1.0, sndr.RECORD)
    return np.where(tone(amplitude) + dither >= 0, 1.0, -1.0)


def test_known_sndr_of_white_noise():
    # one record scatters by about 0.4 dB, so the mean of eight is compared
    sigma = 0.01
    expected = 10 * np.log10(0.5 ** 2 / 2 / (sigma ** 2 * 2 * WIDTH))
    figures = [sndr.sndr_db(noisy(sigma, seed)) for seed in SEEDS]
    assert np.mean(figures) == pytest.approx(expected, abs=0.5)


def test_known_sndr_of_dithered_bitstream():
    amplitude = 0.5
    expected = 10 * np.log10(amplitude ** 2 / 2 / ((1 - amplitude ** 2 / 2) * 2 * WIDTH))
    figures = [sndr.bitstream_sndr_db(dithered(amplitude, seed)) for seed in SEEDS]
    assert np.mean(figures) == pytest.approx(expected, abs=0.5)


def test_double_noise_amplitude_costs_6_db():
    for seed in (1, 2):
        change = sndr.sndr_db(noisy(0.01, seed)) - sndr.sndr_db(noisy(0.02, seed))
        assert change == pytest.approx(20 * np.log10(2), abs=0.1)


def test_worst_in_either_order():
    assert sndr.worst([61.0, 55.5, 58.0]) == (55.5, 1)
    assert sndr.worst([55.5, 61.0]) == (55.5, 0)
    assert sndr.worst([61.0, 55.5]) == (55.5, 1)

    clean, poor = dithered(0.5, 3), dithered(0.5, 4)
    poor[::7] = -poor[::7]
    for records in ((clean, poor), (poor, clean)):
        worst, figures = sndr.worst_over_phases(lambda phase: records[phase], phases=(0, 1))
        assert worst == min(figures) == sndr.bitstream_sndr_db(poor)
        assert figures[0] != figures[1]


def test_garbled_input_raises():
    good = dithered(0.5, 1)
    with pytest.raises(ValueError):
        sndr.bitstream_sndr_db(good[:-1])
    with pytest.raises(ValueError):
        sndr.sndr_db(np.append(good, 1.0))
    for value in (np.nan, 0.0, 0.5, np.inf):
        garbled = good.copy()
        garbled[100] = value
        with pytest.raises(ValueError):
            sndr.bitstream_sndr_db(garbled)
    with pytest.raises(ValueError):
        sndr.sndr_db(np.where(INDEX == 5, np.nan, tone()))
    with pytest.raises(ValueError):
        sndr.worst([])
    with pytest.raises(ValueError):
        sndr.worst([60.0, np.nan])


def test_sweep_figures_of_a_known_line():
    # an ideal line of 75 dB dynamic range that falls off above -5 dBFS
    levels = np.arange(-90.0, 1.0, 5.0)
    figures = np.where(levels <= -5, levels + 75, 65 - levels)
    assert sndr.peak(levels, figures) == (70.0, -5.0)
    assert sndr.zero_crossing(levels, figures) == pytest.approx(-75.0)
    assert sndr.zero_crossing(levels, figures - 2.5) == pytest.approx(-72.5)
    assert sndr.overload(levels, figures) is None
    assert sndr.overload(levels, figures, drop=3) == 0.0


def test_crossing_after_the_last_level_below_zero():
    levels = [-80, -75, -70, -65, -60, -55, 0]
    figures = [-np.inf, 3.0, -2.0, 4.0, 9.0, 20.0, 60.0]
    assert sndr.zero_crossing(levels, figures) == pytest.approx(-70 + 5 * 2 / 6)
    figures[2] = -np.inf
    assert sndr.zero_crossing(levels, figures) == -65
    assert sndr.peak(levels, figures) == (60.0, 0.0)


def test_bad_sweeps_raise():
    levels = [-60.0, -40.0, -20.0]
    for bad_levels, bad_figures in (([-60.0, -40.0], [1.0, 2.0, 3.0]), ([-40.0, -60.0, -20.0], [-5.0, 10.0, 30.0]),
                                    (levels, [-5.0, np.nan, 30.0]), (levels, [-5.0, np.inf, 30.0]),
                                    ([-60.0], [-5.0]), ([[-60.0, -40.0]], [[-5.0, 10.0]])):
        with pytest.raises(ValueError):
            sndr.peak(bad_levels, bad_figures)
        with pytest.raises(ValueError):
            sndr.zero_crossing(bad_levels, bad_figures)
    with pytest.raises(ValueError):
        sndr.zero_crossing(levels, [5.0, 10.0, 30.0])
    with pytest.raises(ValueError):
        sndr.zero_crossing(levels, [-15.0, -10.0, -3.0])
