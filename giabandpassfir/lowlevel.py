"""The test tone at low input levels, where the loop may hold its bitstream instead of converting."""

from dataclasses import dataclass

import numpy as np

from . import model, sndr, tonefit

LEVELS = (-50, -60)
TOLERANCE_DB = 1.0


def bitstream(bits):
    """The record as a float array, which must be one-dimensional, 64 bits or more, and only +1 and -1."""
    try:
        bits = np.asarray(bits, float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"unreadable record: {error}") from error
    if bits.ndim != 1 or bits.size < 64:
        raise ValueError(f"need a record of 64 bits or more, not shape {bits.shape}")
    if not np.all(np.abs(bits) == 1):
        raise ValueError("a bitstream holds only +1 and -1")
    return bits


def held(bits):
    """True for a record that keeps one value, or alternates at fs/2, from its first bit to its last."""
    bits = bitstream(bits)
    alternating = bits[0] * (-1.0) ** np.arange(bits.size)
    return bool(np.all(bits == bits[0]) or np.all(bits == alternating))


def tone_error_db(bits, amplitude, frequency=sndr.TONE):
    """None for a held record, else the signed error (dB) of the fitted tone against the input amplitude.

    frequency is in units of fs, and bit n is taken at instant n.
    """
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise ValueError(f"the input amplitude must be positive, not {amplitude!r}")
    bits = bitstream(bits)
    if held(bits):
        return None
    fitted, _ = tonefit.fit_tone(bits, np.arange(bits.size, dtype=float), frequency)
    # a record with no trace of the tone reads -inf, which no tolerance admits
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(fitted / amplitude))


@dataclass(frozen=True)
class Summary:
    """Phases that are neither held nor within the tolerance, held phases, and the others' error range (dB)."""

    misses: int
    held: int
    lowest: float | None
    highest: float | None


def summary(errors, tolerance=TOLERANCE_DB):
    """Summary of the tone errors of the phases of one level, None standing for a held phase."""
    if errors is None:
        raise ValueError("no tone errors")
    errors = list(errors)
    if not errors:
        raise ValueError("need the error of one phase or more")
    tones = []
    for error in errors:
        if error is None:
            continue
        if isinstance(error, bool) or not isinstance(error, (int, float, np.floating)) or np.isnan(error):
            raise ValueError(f"a tone error must be a number or None, not {error!r}")
        tones.append(float(error))
    misses = sum(abs(error) > tolerance for error in tones)
    if not tones:
        return Summary(0, len(errors), None, None)
    return Summary(misses, len(errors) - len(tones), min(tones), max(tones))


def amplitude_of(level):
    """Amplitude (full scale 1) of a level in dBFS."""
    return 10 ** (level / 20)


def phase_errors(parameters, level, phases=sndr.PHASES, folder="build/model", workers=model.WORKERS):
    """tone_error_db of the settled record of each phase at level (dBFS)."""
    amplitude = amplitude_of(level)
    cases = [(parameters, model.Tone(amplitude, phase=phase)) for phase in phases]
    return [tone_error_db(bits, amplitude) for bits in model.records(cases, folder, workers)]
