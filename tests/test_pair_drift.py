"""The resonator's resistor pairs with the temperature coefficient of res_xhigh_po applied.

The sign-off simulates the kit's combined models, in which ngspice drops the body tc1 of
res_xhigh_po. The kit's libs.tech/ngspice models carry it on the instance, so the pairs are
checked there, at the typical corner, against the 0.3% of the resistor_pair_drift row.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_pairs_hold_within_0p3_percent_from_0_to_70_c(tmp_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
    assert library.is_file(), f"no {library}"
    body = (ROOT / "benches/drift.sp").read_text().split("\n", 1)[1]
    deck = tmp_path / "drift.sp"
    deck.write_text(f"pair drift in the ngspice models\n.lib \"{library}\" tt\n{body}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    drifts = [float(value) for value in re.findall(r"(?m)^pair_drift_pct = (\S+)", log)]
    assert len(drifts) == 4, log[-2000:]
    assert max(drifts) <= 0.3
    kilohms = [float(value) for value in re.findall(r"(?m)^r(?:2|fb)_kohm = (\S+)", log)]
    assert len(kilohms) == 2 and all(abs(value / 39.8 - 1) < 0.03 for value in kilohms)
