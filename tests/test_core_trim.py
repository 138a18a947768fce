import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from giabandpassfir.banks import BANKS, bank_capacitances, code_capacitances, core_trim, read_currents, trim_residual

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 250e3
OMEGA = 2 * math.pi * FREQUENCY
LSB = 30e-15
FIXED = 10e-12
IDEAL = LSB * 2.0 ** np.arange(9)


def branch_currents(fixed, weights, resistance=2e3, leak=5e-11):
    """Currents into the virtual ground at 1 V, each bit a capacitor in series with its switch."""
    off = complex(leak, OMEGA * fixed)
    on = off + 1 / (resistance + 1 / (1j * OMEGA * np.asarray(weights)))
    return off, on


def write_currents(path, banks, skip=()):
    lines = [f"frequency = {FREQUENCY:g}"]
    for bank in BANKS:
        off, on = branch_currents(*banks[bank])
        states = [("off", off)] + [(f"bit{bit}", value) for bit, value in enumerate(on)]
        for state, value in states:
            if (bank, state) not in skip and bank not in skip:
                lines.append(f"{bank}_{state} = {value.real:.15e},{value.imag:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def all_ideal():
    return {bank: (FIXED, IDEAL) for bank in BANKS}


# residuals

def test_ideal_bank_known_answer():
    # worst at code 0: half an lsb over the fixed part
    assert trim_residual(FIXED, IDEAL) == pytest.approx(0.0015, rel=1e-9)


def test_code_capacitances_follow_the_bits():
    values = code_capacitances(FIXED, IDEAL)
    assert len(values) == 512
    assert values[0] == pytest.approx(FIXED, rel=1e-12)
    assert values[5] == pytest.approx(FIXED + 5 * LSB, rel=1e-12)
    assert values[511] == pytest.approx(FIXED + 511 * LSB, rel=1e-12)


def test_weak_msb_is_judged_in_capacitance_order():
    # codes 256 and up start at 250.5 lsb, below code 255, so every gap is an lsb or less
    weights = IDEAL.copy()
    weights[8] = 250.5 * LSB
    values = code_capacitances(FIXED, weights)
    assert values[256] < values[255]
    assert trim_residual(FIXED, weights) == pytest.approx(0.0015, rel=1e-9)


def test_gap_in_code_order_filled_by_other_codes():
    # bit 7 at 130 lsb jumps 3 lsb from code 127 to 128, but an msb of 128.5 lsb
    # puts codes at 128.5 and 129.5 lsb inside that jump, so the widest reachable gap is 1.5 lsb
    weights = IDEAL.copy()
    weights[7] = 130 * LSB
    weights[8] = 128.5 * LSB
    expected = 0.75 * LSB / (FIXED + 127 * LSB)
    assert trim_residual(FIXED, weights) == pytest.approx(expected, rel=1e-9)


def test_weak_bit_leaves_a_known_gap():
    # bit 7 at 120 lsb: codes 0 to 255 reach 0 to 247 lsb, and code 256 sits at 256 lsb
    weights = IDEAL.copy()
    weights[7] = 120 * LSB
    expected = 4.5 * LSB / (FIXED + 247 * LSB)
    assert trim_residual(FIXED, weights) == pytest.approx(expected, rel=1e-9)


def test_strong_msb_leaves_a_known_gap():
    weights = IDEAL.copy()
    weights[8] = 260 * LSB
    expected = 2.5 * LSB / (FIXED + 255 * LSB)
    assert trim_residual(FIXED, weights) == pytest.approx(expected, rel=1e-9)


# capacitances from currents

def test_capacitances_from_currents_drop_the_switch_resistance():
    weights = IDEAL.copy()
    weights[8] = 250.5 * LSB
    # 100 kohm puts omega r c near 0.1 on the msb, a 1% error if the resistance stayed in
    off, on = branch_currents(FIXED, weights, resistance=100e3)
    fixed, found = bank_capacitances(FREQUENCY, off, on)
    assert fixed == pytest.approx(FIXED, rel=1e-9)
    np.testing.assert_allclose(found, weights, rtol=1e-9)


def test_capacitances_refuse_reversed_currents():
    off, on = branch_currents(FIXED, IDEAL)
    with pytest.raises(ValueError):
        bank_capacitances(FREQUENCY, -off, -on)


def test_capacitances_refuse_a_bit_that_does_nothing():
    off, on = branch_currents(FIXED, IDEAL)
    on[3] = off
    with pytest.raises(ValueError):
        bank_capacitances(FREQUENCY, off, on)


# the bench's file

def test_core_trim_known_answer(tmp_path):
    banks, worst = core_trim(write_currents(tmp_path / "currents.txt", all_ideal()))
    assert list(banks) == list(BANKS)
    for lowest, highest, lsb, residual in banks.values():
        assert lowest == pytest.approx(FIXED, rel=1e-9)
        assert highest == pytest.approx(FIXED + 511 * LSB, rel=1e-9)
        assert lsb == pytest.approx(LSB, rel=1e-9)
        assert residual == pytest.approx(0.0015, rel=1e-9)
    assert worst == pytest.approx(0.0015, rel=1e-9)


@pytest.mark.parametrize("worse", BANKS)
def test_core_trim_picks_the_worst_bank(tmp_path, worse):
    # each bank its own lsb, and the worse one is 40 fF
    lsbs = dict(zip(BANKS, (24e-15, 36e-15, 28e-15, 32e-15)))
    lsbs[worse] = 40e-15
    specs = {bank: (FIXED, lsb * 2.0 ** np.arange(9)) for bank, lsb in lsbs.items()}
    banks, worst = core_trim(write_currents(tmp_path / "currents.txt", specs))
    for bank, lsb in lsbs.items():
        assert banks[bank][3] == pytest.approx(lsb / (2 * FIXED), rel=1e-9)
    assert worst == pytest.approx(0.002, rel=1e-9)


def test_core_trim_worst_bank_in_both_orders(tmp_path):
    weak = IDEAL.copy()
    weak[7] = 120 * LSB
    gap = 4.5 * LSB / (FIXED + 247 * LSB)
    for first, second in (("c1p", "c2n"), ("c2n", "c1p")):
        specs = all_ideal()
        specs[first] = (FIXED, weak)
        banks, worst = core_trim(write_currents(tmp_path / f"{first}.txt", specs))
        assert banks[first][3] == pytest.approx(gap, rel=1e-9)
        assert banks[second][3] == pytest.approx(0.0015, rel=1e-9)
        assert worst == pytest.approx(gap, rel=1e-9)


def test_read_currents_round_trip(tmp_path):
    frequency, currents = read_currents(write_currents(tmp_path / "currents.txt", all_ideal()))
    assert frequency == FREQUENCY
    assert set(currents) == set(BANKS)
    off, on = currents["c2p"]
    assert off.imag == pytest.approx(OMEGA * FIXED, rel=1e-12)
    assert len(on) == 9


# missing or garbled input

def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        core_trim(tmp_path / "absent.txt")


@pytest.mark.parametrize("skip", [("c2n",), (("c1p", "off"),), (("c1n", "bit8"),)])
def test_missing_bank_or_state_raises(tmp_path, skip):
    with pytest.raises(ValueError, match="lacks"):
        core_trim(write_currents(tmp_path / "currents.txt", all_ideal(), skip=skip))


@pytest.mark.parametrize("line", [
    "c1p_bit3 = nan,1.6e-05",
    "c1p_bit9 = 1e-10,1.6e-05",
    "c1p_off = 1e-10",
    "Error: no such vector vbc1p#branch",
    "frequency = 250000",
    "c1p_off = 5.6e-11,1.602e-05",
])
def test_garbled_line_raises(tmp_path, line):
    path = write_currents(tmp_path / "currents.txt", all_ideal())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(ValueError):
        core_trim(path)


def test_overflowing_value_raises(tmp_path):
    path = write_currents(tmp_path / "currents.txt", all_ideal(), skip=(("c1p", "bit2"),))
    path.write_text(path.read_text() + "c1p_bit2 = 1e999,1.6e-05\n")
    with pytest.raises(ValueError, match="not finite"):
        core_trim(path)


def test_missing_frequency_raises(tmp_path):
    path = write_currents(tmp_path / "currents.txt", all_ideal())
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(ValueError, match="frequency"):
        core_trim(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        core_trim(path)


# post script

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches/core_trim.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    write_currents(tmp_path / "core_trim_currents.txt", all_ideal())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["residual_pct"]) == pytest.approx(0.15, abs=1e-5)
    assert float(figures["c2n_lsb_ff"]) == pytest.approx(30.0, abs=1e-4)
    assert float(figures["c1p_code0_pf"]) == pytest.approx(10.0, abs=1e-5)
    assert float(figures["c1p_code511_pf"]) == pytest.approx(25.33, abs=1e-5)


def test_post_fails_without_its_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "residual_pct" not in result.stdout
