import numpy as np
from scipy.signal import lfilter

from . import loop


def target_ntf(frequency):
    """NTF(z) = (1 + z^-2)/(1 + z^-2/3) on the unit circle."""
    w = np.exp(-4j * np.pi * np.atleast_1d(np.asarray(frequency, float)))
    return (1 + w) / (1 + w / 3)


def target_ntf_response(count):
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return lfilter([1, 0, 1], [1, 0, 1 / 3], impulse)


def target_loop_response(count):
    """Impulse response of L(z) = -(2/3) z^-2/(1 + z^-2)."""
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return lfilter([0, 0, -2 / 3], [1, 0, 1], impulse)


def _check(values, name):
    values = np.asarray(values, float)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a non-empty finite vector")
    return values


def fit_loop(main, delays, count=None):
    """Closed-loop fit of k0 and the fast-path taps.

    main is the sampled main-path response to one bit at n = 0 and delays the
    fast-path sample delays. The fit solves l * h = delta - h for n = 1..count,
    with l = k0 main + sum fc_k delta[n - d_k] and h the target NTF response
    ("On the Use of FIR Feedback in Bandpass Delta-Sigma Modulators",
    Section III-B, equation 19). Returns k0 and the fast-path taps.
    """
    main = _check(main, "main response")
    delays = np.asarray(delays, int)
    count = len(main) - 1 if count is None else count
    if count >= len(main) or count < len(delays) + 1:
        raise ValueError("count must leave at least one row per unknown and fit the response")
    h = target_ntf_response(count + 1)

    columns = [np.convolve(main[:count + 1], h)[:count + 1]]
    for d in delays:
        shifted = np.zeros(count + 1)
        shifted[d:] = h[:count + 1 - d]
        columns.append(shifted)
    basis = np.column_stack(columns)[1:]
    rhs = -h[1:]

    solution, *_ = np.linalg.lstsq(basis, rhs, rcond=None)
    return solution[0], solution[1:]


def fit_measured(samples, main, delays, first=1, step=2.0):
    """Fit a measured response of y to one bit change onto the loop basis.

    samples[i] is the change of y at sample first + i after a decision that
    moved by step (2 for -1 to +1), with every later decision unchanged. The
    model is samples = -step (k0 main + sum fc_k delta[n - d_k]). Returns k0
    and the fast-path taps in the units of samples, so only the ratios
    fc_k/k0 compare with a design.
    """
    samples = _check(samples, "samples")
    main = _check(main, "main response")
    delays = np.asarray(delays, int)
    n = first + np.arange(len(samples))
    if n[-1] >= len(main):
        raise ValueError("main response is shorter than the measured samples")
    if len(samples) < len(delays) + 2:
        raise ValueError("too few samples for the number of taps")

    columns = [main[n]] + [(n == d).astype(float) for d in delays]
    basis = -step * np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return solution[0], solution[1:]


def ntf(frequency, k0, fast, delays, taps=loop.FOUR_TAPS, **options):
    """NTF = 1/(1 + L) of a fitted loop on the unit circle."""
    return 1 / (1 + loop.loop_transfer(frequency, k0, fast, delays, taps, **options))
