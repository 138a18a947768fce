import numpy as np
from scipy.linalg import expm

W0 = np.pi / 2

# default input weight, because the NRZ DAC passes fs/4 at sinc(1/4) while the
# input is not held (Rin = Rdac/0.9003)
SINC_QUARTER = np.sinc(0.25)

PLAIN_TAPS = np.array([1.0])
FOUR_TAPS = np.array([1.0, -1.0, 1.0, -1.0]) / 4
PLAIN_DELAYS = np.array([2])
FOUR_DELAYS = np.array([2, 4, 6, 8])

# loop coefficients of the plain NRZ loop, F(z) = 1, from the same fit
PLAIN_K0 = -np.sqrt(2) / 3
PLAIN_FAST = np.array([-1.0 / 3])

# loop coefficients of the four-tap design, from the closed-loop fit
FOUR_K0 = -np.sqrt(2) / 3
FOUR_FAST = np.array([-7.0, 5.0, -3.0, 1.0]) / 12


def resonator_matrices(detuning=0.0, quality=np.inf):
    """State matrix and DAC input vector of the resonator (x1, x2) in units of T."""
    w = W0 * (1 + detuning)
    a = np.array([[-w / quality, -w], [w, 0.0]])
    b = np.array([w, 0.0])
    return a, b


def _half_step(detuning, quality, tone=0.0):
    # states x1, x2, input cosine, input sine, DAC level
    a, b = resonator_matrices(detuning, quality)
    wi = 2 * np.pi * tone
    m = np.zeros((5, 5))
    m[:2, :2] = a
    m[:2, 4] = b
    m[:2, 2] = -b
    m[2, 3] = -wi
    m[3, 2] = wi
    return expm(m / 2)


def pulse_response(count, tap=0, detuning=0.0, quality=np.inf):
    """Sampled x1[n], n = 0..count-1, for a unit pulse on [1.5 + 2 tap, 2.5 + 2 tap)."""
    step = _half_step(detuning, quality)
    start = 3 + 4 * tap
    state = np.zeros(5)
    response = np.zeros(count)
    for half in range(2 * (count - 1)):
        state[4] = 1.0 if start <= half < start + 2 else 0.0
        state = step @ state
        if half % 2 == 1:
            response[half // 2 + 1] = state[0]
    return response


def main_response(count, taps=FOUR_TAPS, tap_gains=None, detuning=0.0, quality=np.inf):
    """Sampled x1 response of the whole main path to one bit at n = 0."""
    weights = np.asarray(taps, float)
    if tap_gains is not None:
        weights = weights * np.asarray(tap_gains, float)
    single = pulse_response(count, 0, detuning, quality)
    response = np.zeros(count)
    for k, weight in enumerate(weights):
        response[2 * k:] += weight * single[:count - 2 * k]
    return response


def main_transfer(frequency, taps=FOUR_TAPS, tap_gains=None, detuning=0.0, quality=np.inf):
    """z-transform of main_response on the unit circle, frequency in units of fs."""
    a, b = resonator_matrices(detuning, quality)
    half = expm(a / 2)
    full = half @ half
    inverse = np.linalg.inv(a)
    first = inverse @ (half - np.eye(2)) @ b
    whole = inverse @ (full - np.eye(2)) @ b
    tail = half @ whole

    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, float)))
    single = np.empty(z.shape, complex)
    for i, zi in enumerate(z):
        resolvent = np.linalg.solve(zi * np.eye(2) - full, tail)
        single[i] = zi ** -2 * (first[0] + resolvent[0])

    weights = np.asarray(taps, float)
    if tap_gains is not None:
        weights = weights * np.asarray(tap_gains, float)
    fir = sum(weight * z ** (-2 * k) for k, weight in enumerate(weights))
    return single * fir


def loop_transfer(frequency, k0, fast, delays, taps=FOUR_TAPS, **options):
    """L(z) = k0 P(z) + sum fc_k z^-d_k on the unit circle."""
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, float)))
    fast_part = sum(c * z ** -float(d) for c, d in zip(fast, delays))
    return k0 * main_transfer(frequency, taps, **options) + fast_part


def signal_transfer(frequency, k0, fast, delays, taps=FOUR_TAPS,
                    input_gain=SINC_QUARTER, detuning=0.0, quality=np.inf):
    """Tone on v[n] per unit of a continuous input tone, for the linear loop."""
    w = W0 * (1 + detuning)
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, float))
    resonator = w * s / (s ** 2 + s * w / quality + w ** 2)
    loop = loop_transfer(frequency, k0, fast, delays, taps,
                         detuning=detuning, quality=quality)
    return k0 * input_gain * resonator / (1 + loop)


def simulate(count, amplitude, frequency, k0, fast, delays, taps=FOUR_TAPS, phase=0.0,
             input_gain=SINC_QUARTER, tap_gains=None, offset=0.0, detuning=0.0,
             quality=np.inf, reset_bit=0.0):
    """Run the loop for count samples.

    The input is amplitude*cos(2 pi frequency t + phase) with t in units of T.
    Every bit before n = 0 is reset_bit, which is -1 for the cleared register.
    Returns the bits v, the comparator input y and the states x1, x2 at t = n.
    """
    taps = np.asarray(taps, float)
    weights = taps if tap_gains is None else taps * np.asarray(tap_gains, float)
    fast = np.asarray(fast, float)
    delays = np.asarray(delays, int)

    # exact full step with the DAC level changing at mid-cycle
    half = _half_step(detuning, quality, frequency)
    full = half @ half
    times = np.arange(count)
    angle = 2 * np.pi * frequency * times + phase
    drive = full[:2, 2:4] @ (input_gain * amplitude * np.vstack([np.cos(angle), np.sin(angle)]))
    early = full[:2, 4] - half[:2, 4]
    late = half[:2, 4]
    f00, f01, f10, f11 = full[0, 0], full[0, 1], full[1, 0], full[1, 1]
    e0, e1, l0, l1 = early[0], early[1], late[0], late[1]
    drive0, drive1 = drive[0].tolist(), drive[1].tolist()

    # the states start at rest with the register's reset value behind them
    history = int(max(2 * len(weights), delays.max(initial=0))) + 2
    bits = np.zeros(count + history)
    level = np.zeros(count + history)
    bits[:history] = reset_bit
    level[:history] = reset_bit * weights.sum()
    y = np.zeros(count)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    s1 = s2 = 0.0
    fast_terms = list(zip(fast.tolist(), delays.tolist()))
    tap_terms = [(w, 2 * k) for k, w in enumerate(weights.tolist())]
    for n in range(count):
        i = n + history
        x1[n] = s1
        x2[n] = s2
        value = -(k0 * s1 + sum(c * bits[i - d] for c, d in fast_terms))
        y[n] = value
        bits[i] = 1.0 if value + offset >= 0 else -1.0
        level[i - 1] = sum(w * bits[i - 1 - d] for w, d in tap_terms)
        first, second = level[i - 2], level[i - 1]
        s1, s2 = (f00 * s1 + f01 * s2 + drive0[n] + e0 * first + l0 * second,
                  f10 * s1 + f11 * s2 + drive1[n] + e1 * first + l1 * second)
    return bits[history:], y, np.column_stack([x1, x2])
