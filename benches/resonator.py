#!/usr/bin/env python3
"""Resonator in place: trimmed once at 27 C and 1.8 V, then centre frequency and Q at the corner's own supply and temperature."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir.decks import F0, NODESET, TOP, resonance, run_deck, search_trim, stimulus  # noqa: E402
from giabandpassfir.measure import SimulationError  # noqa: E402

RESONATOR = "xdut.xcore.xres"
XHIGH = ("xr2px", "xr2nx", "xrfbpx", "xrfbnx")


def body_voltages(folder, code, supply):
    """Voltage across the behavioural body of every res_xhigh_po, from the operating point at the corner."""
    control = ["op"]
    for name in XHIGH:
        control += [f"let body = v({RESONATOR}.{name}.t1) - v({RESONATOR}.{name}.t2)",
                    f'echo "body_{name[1:]} = $&body"']
    values = run_deck(folder, "bodies", stimulus(supply, code, 1), control, circuit=(TOP, NODESET))
    found = {key: value for key, value in values.items() if key.startswith("body_")}
    if len(found) != len(XHIGH):
        raise SimulationError(f"bodies: {sorted(found)} measured")
    # a behavioural body can settle on a false operating point of hundreds of volts
    false = [key for key, value in found.items() if abs(value) > supply]
    if false:
        raise SimulationError(f"bodies: false operating point at {false}")
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    code, (trimmed, _), (lowest_code, highest_code) = search_trim(folder)
    f0, quality = resonance(folder, code, supply)
    print(f"trim_code = {code}")
    print(f"f0_at_trim_khz = {trimmed / 1e3:.4f}")
    print(f"f0_code0_khz = {lowest_code / 1e3:.4f}")
    print(f"f0_code255_khz = {highest_code / 1e3:.4f}")
    print(f"f0_khz = {f0 / 1e3:.4f}")
    print(f"q = {quality:.1f}")
    print(f"q_abs = {abs(quality):.1f}")
    print(f"detune_pct = {abs(100 * (f0 / F0 - 1)):.4f}")

    for key, value in body_voltages(folder, code, supply).items():
        print(f"{key}_mv = {1e3 * value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError) as error:
        sys.exit(f"resonator: {error}")
