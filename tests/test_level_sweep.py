import importlib.util
import math
from pathlib import Path

import pytest

from giabandpassfir import model

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "level_sweep.py"
spec = importlib.util.spec_from_file_location("level_sweep", SCRIPT)
level_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(level_sweep)

TONE = (0.2, 40.0)
HELD = (None, -math.inf)


def sweep(*levels):
    """A sweep of two phases a level, each level given as (level, first phase, second phase)."""
    return {level: [first, second] for level, first, second in levels}


def test_levels_rise_finer_above_the_hold():
    levels = level_sweep.LEVELS
    assert levels[0] == -80 and levels[-1] == 0
    assert all(step > 0 for step in (b - a for a, b in zip(levels, levels[1:])))
    assert {-60, -50, -48, -44, -40, -32, -30} <= set(levels)
    assert max(b - a for a, b in zip(levels, levels[1:]) if a >= -50) <= 3


def test_corner_files():
    assert level_sweep.corner_files(["tt=a/parameters.json", "ss=b=c.json"]) == [
        ("tt", "a/parameters.json"), ("ss", "b=c.json")]
    for items in ([], ["tt"], ["=a.json"], ["tt="], ["tt=a.json", "tt=b.json"]):
        with pytest.raises(ValueError):
            level_sweep.corner_files(items)


def test_signs_reverse_q_alone():
    parameters = model.Parameters(quality=512.0, offset=0.01, noise_rms=2e-4)
    (own, same), (opposite, reversed_) = level_sweep.signs(parameters)
    assert (own, opposite) == ("own", "opposite")
    assert same == parameters
    assert reversed_ == model.Parameters(quality=-512.0, offset=0.01, noise_rms=2e-4)
    with pytest.raises(ValueError):
        level_sweep.signs(model.Parameters())


def test_lower_end_counts_held_as_outside():
    good = sweep((-60, HELD, HELD), (-50, (0.3, 9.0), (-0.4, 8.0)), (-40, TONE, TONE), (0, TONE, TONE))
    assert level_sweep.lower_end(good) == -50
    assert level_sweep.below(good, -50) == "held"

    # a held phase or a wrong tone between usable levels moves the end above it, in either phase
    for gap in (((1.5, 3.0), TONE), (TONE, (-1.2, 3.0)), (HELD, TONE), (TONE, HELD)):
        broken = good | {-40: list(gap)}
        assert level_sweep.lower_end(broken) == 0

    assert level_sweep.lower_end(good | {0: [(1.01, 30.0), TONE]}) is None
    assert level_sweep.lower_end(sweep((-60, TONE, TONE), (0, TONE, TONE))) == -60


def test_below_names_held_and_the_range_of_wrong_tones():
    for first, second in (((16.0, 5.0), (-23.0, 4.0)), ((-23.0, 4.0), (16.0, 5.0))):
        oscillating = sweep((-70, first, HELD), (-60, second, TONE), (-50, TONE, TONE))
        assert level_sweep.lower_end(oscillating) == -50
        assert level_sweep.below(oscillating, -50) == "held and wrong tone from -23.0 to +16.0 dB"
    assert level_sweep.below(sweep((-60, TONE, TONE), (0, TONE, TONE)), -60) == "not swept"


def test_level_row_in_either_order():
    for figures in ([(0.3, 20.0), HELD, (-0.5, 12.0)], [(-0.5, 12.0), (0.3, 20.0), HELD]):
        assert level_sweep.level_row(figures) == (1, -0.5, 0.3, -math.inf)
    assert level_sweep.level_row([(0.3, 20.0), (-0.5, 12.0)]) == (0, -0.5, 0.3, 12.0)
    assert level_sweep.level_row([HELD, HELD])[:3] == (2, None, None)


def test_tables():
    table = level_sweep.sweep_table(sweep((-60, HELD, HELD), (-50, (0.3, 9.0), (-0.45, 8.0))))
    assert table[1].split() == ["Level", "(dBFS)", "Held", "phases", "Tone", "error", "(dB)", "SNDR,", "worst",
                                "phase", "(dB)"]
    assert table[3].split() == ["-60", "2", "held"]
    assert table[4].split() == ["-50", "0", "-0.45", "to", "+0.30", "8.0"]
    assert table[0] == table[2] == table[-1]

    ranges = level_sweep.range_table({("tt", "own"): (512.0, sweep((-60, HELD, HELD), (0, TONE, TONE))),
                                      ("tt", "opposite"): (-512.0, sweep((-60, (18.0, 1.0), TONE), (0, TONE, TONE)))})
    assert ranges[3].split() == ["tt", "+512", "(own)", "0", "held"]
    assert ranges[4].split() == ["tt", "-512", "(opposite)", "0", "wrong", "tone", "from", "+18.0", "to", "+18.0", "dB"]


def test_empty_level_raises():
    with pytest.raises(ValueError):
        level_sweep.level_row([])
