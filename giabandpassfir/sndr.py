"""SNDR of the -6 dBFS test tone, the figure that the model's sign-off rows read."""

import numpy as np

from . import spectrum

RECORD = 2 ** 16
TONE = 251302.0 / 1e6
AMPLITUDE = 10 ** (-6 / 20)
BAND = (248050.0 / 1e6, 251950.0 / 1e6)

# the second-order loop is tonal, so one phase can flatter it
PHASES = (0.0, 2.1, 4.2)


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
