import numpy as np
from scipy.signal.windows import blackmanharris

CENTER = 0.25
BANDWIDTH = 1 / 256
LOBE_BINS = 5


def sndr_db(bits, tone_frequency, band=None):
    """In-band SNDR of a bitstream with a Blackman-Harris 4-term window.

    Frequencies are in units of fs and band is (low, high), by default the
    carrier plus or minus half the bandwidth. The bins within LOBE_BINS of the
    tone are the signal, and every other bin of the band is noise and
    distortion.
    """
    bits = np.asarray(bits, float)
    if bits.ndim != 1 or bits.size < 256 or not np.all(np.isfinite(bits)):
        raise ValueError("bits must be a finite vector of at least 256 samples")
    low, high = (CENTER - BANDWIDTH / 2, CENTER + BANDWIDTH / 2) if band is None else band
    if not 0 <= low < tone_frequency < high <= 0.5:
        raise ValueError("the tone must lie inside a band within 0 to fs/2")

    count = len(bits)
    window = blackmanharris(count, sym=False)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    frequency = np.arange(len(power)) / count

    in_band = (frequency >= low) & (frequency <= high)
    tone_bin = int(round(tone_frequency * count))
    lobe = np.abs(np.arange(len(power)) - tone_bin) <= LOBE_BINS
    signal = power[in_band & lobe].sum()
    noise_bins = in_band & ~lobe
    if noise_bins.sum() < 2 * LOBE_BINS:
        raise ValueError("record too short for the band")

    # scale the noise up to the whole band to cover the bins under the tone
    noise = power[noise_bins].mean() * in_band.sum()
    return 10 * np.log10(signal / noise)


def dbfs(bits):
    """Spectrum of a record in dB of full scale (Blackman-Harris): a sine of amplitude 1 reads 0 dB at its bin."""
    bits = np.asarray(bits, float)
    if bits.ndim != 1 or bits.size < 2 or not np.all(np.isfinite(bits)):
        raise ValueError("bits must be a finite vector of at least two samples")
    window = blackmanharris(bits.size, sym=False)
    return 20 * np.log10(np.abs(np.fft.rfft(bits * window)) / (window.sum() / 2) + 1e-12)
