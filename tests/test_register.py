import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from giabandpassfir.measure import crossings, feedback_errors, read_columns

PERIOD = 1e-6
SUPPLY = 1.8
CYCLES = 60
STEP = 0.1e-9


def edge_wave(time, changes, initial):
    """Logic waveform with 0.2 ns edges that starts at initial and takes each (instant, level)."""
    wave = np.full(time.shape, SUPPLY * initial, float)
    for instant, level in changes:
        ramp = np.clip((time - instant) / 0.2e-9, 0.0, 1.0)
        wave = wave + ramp * (SUPPLY * level - wave) * (time >= instant)
    return wave


def register(bits, glitch=None, edge=0.5, delays=(1, 3, 5, 7)):
    """DOUT, TAP and TAPB of the shift register fed with bits, shifting 0.5 ns after each clock edge.

    edge 0.5 shifts on the falling edge. glitch = m flips q0 3 ns after the rising edge
    that ends cycle m, so q1 takes the wrong bit at the next falling edge.
    """
    points = []
    for n in range(CYCLES):
        points += list(np.arange((n + edge) * PERIOD - 2e-9, (n + edge) * PERIOD + 3e-9, STEP))
        points += list(np.arange((n + 1) * PERIOD, (n + 1) * PERIOD + 6e-9, STEP))
        points += list(np.linspace(n * PERIOD, (n + 1) * PERIOD, 41))
    time = np.unique(np.round(np.array(points), 13))
    time = time[time <= CYCLES * PERIOD]

    q = np.zeros(8, int)
    history = {k: [] for k in range(8)}
    glitch_changes = []
    for n in range(CYCLES):
        wrong = glitch is not None and n == glitch + 1
        if wrong:
            glitch_changes.append(((glitch + 1) * PERIOD + 3e-9, 1 - bits[glitch]))
        q = np.concatenate([[bits[n]], [1 - q[0] if wrong else q[0]], q[1:7]])
        for k in range(8):
            history[k].append(((n + edge) * PERIOD + 0.5e-9, q[k]))

    dout = edge_wave(time, sorted(history[0] + glitch_changes), 0)
    taps = [edge_wave(time, history[d], 0) for d in delays]
    complements = [edge_wave(time, [(t, 1 - level) for t, level in history[d]], 1) for d in delays]
    return time, dout, taps, complements


BITS = (np.random.default_rng(7).random(CYCLES) > 0.5).astype(int)


def count(time, dout, taps, complements):
    return feedback_errors(time, dout, taps, complements, SUPPLY, PERIOD, first=2, cycles=CYCLES - 4)


def test_clean_register_has_no_errors():
    assert count(*register(BITS)) == (0, 0, 0)


def test_glitch_after_a_rising_edge_is_one_stray_move_and_a_wrong_bit_in_every_tap():
    bits = BITS.copy()
    bits[20], bits[21] = 0, 0
    assert count(*register(bits, glitch=20)) == (1, 4, 0)


def test_register_shifting_on_the_rising_edge_moves_away_from_every_falling_edge():
    stray, wrong_taps, wrong_complements = count(*register(BITS, edge=0.0))
    assert stray > 20
    assert (wrong_taps, wrong_complements) == (0, 0)


def test_taps_taken_one_cycle_early_are_wrong():
    stray, wrong_taps, _ = count(*register(BITS, delays=(0, 2, 4, 6)))
    assert stray == 0
    assert wrong_taps > 40


def test_complement_equal_to_its_tap_is_counted():
    time, dout, taps, complements = register(BITS)
    complements[2] = taps[2]
    assert count(time, dout, taps, complements)[2] == CYCLES - 4


def test_record_too_short_fails():
    time, dout, taps, complements = register(BITS)
    with pytest.raises(ValueError):
        feedback_errors(time, dout, taps, complements, SUPPLY, PERIOD, first=2, cycles=CYCLES)


def test_crossings_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossings(time, np.array([0.0, 1.8, 1.8, 0.0]), 0.9) == pytest.approx([0.5, 2.5])


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 0.1 0 1.7\n 1e-9 0.2 1e-9 1.6\n")
    time, waves = read_columns(good, 2)
    assert time == pytest.approx([0, 1e-9])
    assert waves[1] == pytest.approx([1.7, 1.6])


@pytest.mark.parametrize("text", [" 0 0.1 0 1.7\n 1e-9 0.2 1e-9\n", " 0 0.1 0 1.7\n 1e-9 x 1e-9 1.6\n",
                                  " 0 0.1 0 1.7\n", " 0 0.1 0 1.7\n 1e-9 0.2 2e-9 1.6\n", ""])
def test_read_columns_fails_on_garbled_input(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(ValueError):
        read_columns(bad, 2)


def test_read_columns_fails_on_missing_file(tmp_path):
    with pytest.raises(OSError):
        read_columns(tmp_path / "none.txt", 2)


STARTUP = pathlib.Path(__file__).parent.parent / "benches" / "startup_register.py"


def write_register(path, waves):
    time, dout, taps, complements = waves
    columns = []
    for wave in (dout, *taps, *complements):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def run_startup(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(SUPPLY)}
    return subprocess.run([sys.executable, str(STARTUP)], env=environment, capture_output=True, text=True)


def figures(output):
    return dict((name, int(value)) for name, value in (line.split(" = ") for line in output.splitlines()))


@pytest.mark.parametrize("faulty", ["a", "b"])
def test_startup_post_counts_each_copy(tmp_path, faulty):
    for copy in "ab":
        write_register(tmp_path / f"register_{copy}.txt", register(BITS, glitch=30 if copy == faulty else None))
    result = run_startup(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    clean = "b" if faulty == "a" else "a"
    assert found[f"register_stray_moves_{faulty}"] == 1 and found[f"register_wrong_taps_{faulty}"] == 4
    assert found[f"register_stray_moves_{clean}"] == 0 and found[f"register_wrong_taps_{clean}"] == 0
    assert found["feedback_errors"] == 5


def test_startup_post_fails_without_a_copy(tmp_path):
    write_register(tmp_path / "register_a.txt", register(BITS))
    result = run_startup(tmp_path)
    assert result.returncode != 0 and "register_b.txt" in result.stderr
