"""Figures that the benches take from ngspice logs, kept apart from the runs so that they can be tested."""

import re

import numpy as np

from . import fitter

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted")


class SimulationError(RuntimeError):
    pass


def log_values(log, name="ngspice"):
    """{name: value} of the lines 'name = number' in an ngspice log.

    A failed measure only leaves its name out, because a search may expect it to fail.
    Any other error line raises.
    """
    bad = [line.strip() for line in log.splitlines() if FATAL.search(line) and not line.startswith("Error: measure")]
    if bad:
        raise SimulationError(f"{name}: {bad[:2]}")
    return {key.lower(): float(value) for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", log)}


def resonance_from(values):
    """Centre frequency and Q from the -3 dB points of a bandpass response and the phase at each.

    f0 is the geometric mean of the -3 dB points. The phase falls through the peak when Q > 0
    and rises when Q < 0.
    """
    missing = {"fleft", "fright", "phaseleft", "phaseright"} - values.keys()
    if missing:
        raise ValueError(f"no resonance: {sorted(missing)} not measured")
    left, right = values["fleft"], values["fright"]
    if not 0 < left < right:
        raise ValueError(f"-3 dB points out of order: {left} and {right}")
    f0 = (left * right) ** 0.5
    quality = f0 / (right - left)
    return f0, quality if values["phaseright"] < values["phaseleft"] else -quality


def nearest_code(frequency_of, target, codes=256, steps=8):
    """Trim code whose frequency lies nearest the target, for a frequency that falls as the code rises.

    1/f is nearly linear in the code, so the ends give a first guess, and the search walks until
    the target is bracketed. Returns the code and every frequency tried.
    """
    top = codes - 1
    tried = {0: frequency_of(0), top: frequency_of(top)}
    low, high = tried[0], tried[top]
    if not high < low:
        raise ValueError(f"frequency does not fall with the code: {low} at 0, {high} at {top}")
    code = min(max(round(top * (1 / target - 1 / low) / (1 / high - 1 / low)), 0), top)

    for _ in range(steps):
        if code not in tried:
            tried[code] = frequency_of(code)
        neighbour = code + (1 if tried[code] > target else -1)
        if not 0 <= neighbour <= top:
            break
        if neighbour not in tried:
            tried[neighbour] = frequency_of(neighbour)
        if (tried[neighbour] > target) != (tried[code] > target):
            break
        code = neighbour
    else:
        raise ValueError(f"the target was not bracketed in {steps} steps")
    return min(tried, key=lambda key: abs(tried[key] - target)), tried


def rail_margin(tops, bottoms, supply):
    """Least distance of any node from either rail, from each node's highest and lowest level."""
    tops, bottoms = np.asarray(tops, float), np.asarray(bottoms, float)
    if tops.shape != bottoms.shape or not tops.size:
        raise ValueError("need a highest and a lowest level for every node")
    return float(min(bottoms.min(), supply - tops.max()))


def fast_path_errors(change, main, delays, step, design_k0, design_fast):
    """Fit the change of y after one flipped decision, and compare each fast-path tap with the design.

    Returns the fitted k0 and taps (in the units of change), each tap's error in percent of its
    design ratio to k0, and the largest residual of the fit in percent of the largest change.
    """
    change = np.asarray(change, float)
    k0, fast = fitter.fit_measured(change, main, delays, first=1, step=step)
    design = np.asarray(design_fast, float) / design_k0
    errors = 100 * np.abs(fast / k0 / design - 1)
    samples = 1 + np.arange(len(change))
    model = -step * (k0 * np.asarray(main)[samples] + sum(tap * (samples == delay) for tap, delay in zip(fast, delays)))
    residual = 100 * np.abs(change - model).max() / np.abs(change).max()
    return k0, fast, errors, residual
