"""Trim banks of the resonator core: capacitances from the AC currents of benches/core_trim.sp and the trim residual."""

import math
import re

import numpy as np

BANKS = ("c1p", "c1n", "c2p", "c2n")
BITS = 9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CURRENT = re.compile(rf"^(c[12][pn])_(off|bit\d)\s*=\s*({NUMBER}),({NUMBER})$")
FREQUENCY = re.compile(rf"^frequency\s*=\s*({NUMBER})$")


def read_currents(path):
    """Frequency and {bank: (current with every bit off, currents with each bit alone on)} from the bench's file.

    Every line must parse, and every bank must have its ten states exactly once.
    """
    frequency = None
    found = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.strip()
            if not line:
                continue
            match = FREQUENCY.match(line)
            if match:
                if frequency is not None:
                    raise ValueError(f"{path}:{number}: a second frequency")
                frequency = float(match.group(1))
                continue
            match = CURRENT.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not a bank current: {line!r}")
            key = (match.group(1), match.group(2))
            if key in found:
                raise ValueError(f"{path}:{number}: {key[0]}_{key[1]} given twice")
            found[key] = complex(float(match.group(3)), float(match.group(4)))

    if frequency is None or not math.isfinite(frequency) or frequency <= 0:
        raise ValueError(f"{path}: no valid frequency")
    states = ["off"] + [f"bit{bit}" for bit in range(BITS)]
    unknown = set(found) - {(bank, state) for bank in BANKS for state in states}
    if unknown:
        raise ValueError(f"{path}: unknown entries {sorted(unknown)}")
    currents = {}
    for bank in BANKS:
        missing = [state for state in states if (bank, state) not in found]
        if missing:
            raise ValueError(f"{path}: bank {bank} lacks {', '.join(missing)}")
        values = [found[bank, state] for state in states]
        if not all(math.isfinite(value.real) and math.isfinite(value.imag) for value in values):
            raise ValueError(f"{path}: bank {bank} has a current that is not finite")
        currents[bank] = (values[0], np.array(values[1:]))
    return frequency, currents


def bank_capacitances(frequency, off, on):
    """Capacitance with every bit off and the weight of each bit, in F.

    Each weight comes from the branch impedance 1/(i_on - i_off), so the switch's
    resistance drops out. The currents are those into the virtual-ground source with
    1 V on the bottom plates.
    """
    omega = 2 * math.pi * frequency
    fixed = off.imag / omega
    with np.errstate(divide="ignore", invalid="ignore"):
        weights = -1 / (omega * np.imag(1 / (np.asarray(on) - off)))
    if not (math.isfinite(fixed) and fixed > 0):
        raise ValueError(f"capacitance with every bit off is {fixed!r}")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError(f"bit weights {weights!r} are not all positive")
    return fixed, weights


def code_capacitances(fixed, weights):
    """Capacitance at every code, code k having bit b on when (k >> b) & 1."""
    weights = np.asarray(weights, dtype=float)
    codes = np.arange(2 ** len(weights))
    bits = (codes[:, None] >> np.arange(len(weights))) & 1
    return fixed + bits @ weights


def trim_residual(fixed, weights):
    """Worst relative residual over every code, as a fraction.

    The capacitances are sorted, so a non-monotonic bank is judged by the gaps that
    the trim can reach. A gap leaves at most half of it, and that counts against the
    lower of its two capacitances, where it is the larger fraction.
    """
    values = np.sort(code_capacitances(fixed, weights))
    return float(np.max(np.diff(values) / (2 * values[:-1])))


def core_trim(path):
    """{bank: (C at code 0, C at the top code, LSB, residual)} and the worst residual, from the bench's file."""
    frequency, currents = read_currents(path)
    banks = {}
    for bank, (off, on) in currents.items():
        fixed, weights = bank_capacitances(frequency, off, on)
        values = code_capacitances(fixed, weights)
        banks[bank] = (values[0], values[-1], weights[0], trim_residual(fixed, weights))
    worst = max(residual for *_, residual in banks.values())
    return banks, worst
