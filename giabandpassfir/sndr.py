"""SNDR of the -6 dBFS test tone, the figure that the model's sign-off rows read."""

import numpy as np

from . import spectrum

RECORD = 2 ** 16
TONE = 251302.0 / 1e6
AMPLITUDE = 10 ** (-6 / 20)
BAND = (248050.0 / 1e6, 251950.0 / 1e6)

# The second-order loop is tonal, so one phase can flatter it. Its equations are odd in
# the input, but the start from the cleared register is not, and a phase and its opposite
# differ by up to 4 dB in the ideal loop, so the phases cover a whole period.
PHASES = tuple(k * np.pi / 8 for k in range(16))


def sndr_db(samples):
    """In-band SNDR of a record of RECORD samples, Blackman-Harris window, DC and tone bins out of the noise."""
    samples = np.asarray(samples, float)
    if samples.shape != (RECORD,):
        raise ValueError(f"need a record of {RECORD} samples, not shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds NaN or infinite samples")
    return spectrum.sndr_db(samples, TONE, BAND)


def bitstream_sndr_db(bits):
    """sndr_db of a bitstream, which must hold only +1 and -1."""
    bits = np.asarray(bits, float)
    if bits.shape == (RECORD,) and not np.all(np.abs(bits) == 1):
        raise ValueError("a bitstream holds only +1 and -1")
    return sndr_db(bits)


def worst(figures):
    """Lowest figure and its index."""
    figures = np.asarray(figures, float)
    if figures.ndim != 1 or not figures.size or not np.all(np.isfinite(figures)):
        raise ValueError("need one or more finite figures")
    index = int(np.argmin(figures))
    return float(figures[index]), index


def worst_over_phases(record_of, phases=PHASES):
    """Worst bitstream SNDR over the input phases, record_of(phase) giving each record."""
    figures = [bitstream_sndr_db(record_of(phase)) for phase in phases]
    return worst(figures)[0], figures


def _level_sweep(levels, figures):
    levels = np.asarray(levels, float)
    figures = np.asarray(figures, float)
    if levels.ndim != 1 or levels.shape != figures.shape or levels.size < 2:
        raise ValueError("need two or more levels, each with one figure")
    # -inf marks a level with no output at all, for example a bitstream held at one value
    if not np.all(np.isfinite(levels)) or np.any(np.isnan(figures)) or np.any(figures == np.inf):
        raise ValueError("levels must be finite and figures finite or -inf")
    if not np.all(np.diff(levels) > 0):
        raise ValueError("levels must rise")
    return levels, figures


def peak(levels, figures):
    """Highest SNDR of a level sweep and the level (dBFS) where it occurs."""
    levels, figures = _level_sweep(levels, figures)
    index = int(np.argmax(figures))
    return float(figures[index]), float(levels[index])


def zero_crossing(levels, figures):
    """Level (dBFS) above which SNDR stays at or above 0 dB up to the peak, interpolated linearly.

    Idle tones can lift a low level above 0 dB for a point, so the crossing is taken
    after the last level below 0 dB under the peak, not after the first. A level without
    output gives nothing to interpolate, so the crossing is then the next level.
    """
    levels, figures = _level_sweep(levels, figures)
    top = int(np.argmax(figures))
    if figures[top] < 0:
        raise ValueError("SNDR never reaches 0 dB")
    below = np.flatnonzero(figures[:top + 1] < 0)
    if not below.size:
        raise ValueError("SNDR is never below 0 dB under the peak, the sweep must start lower")
    i = int(below[-1])
    if figures[i] == -np.inf:
        return float(levels[i + 1])
    return float(levels[i] - figures[i] * (levels[i + 1] - levels[i]) / (figures[i + 1] - figures[i]))


def overload(levels, figures, drop=6.0):
    """Lowest level above the peak whose SNDR is drop dB or more under the peak, None if there is none."""
    levels, figures = _level_sweep(levels, figures)
    top = int(np.argmax(figures))
    beyond = np.flatnonzero(figures[top:] <= figures[top] - drop)
    return float(levels[top + beyond[0]]) if beyond.size else None
