import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("trim_range", Path(__file__).resolve().parents[1] / "benches/trim_range.py")
trim_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_range)

CELL = """.subckt resonator A B
XR2AP X1P J2P VSS sky130_fd_pr__res_high_po w=0.69 l=16.35
XR2S J2P J2N VSS sky130_fd_pr__res_generic_nd w=0.5 l=20 ; bridge
XRFBS JFP JFN VSS sky130_fd_pr__res_generic_nd w=0.5 l=10
.ends"""


def lengths(text):
    return {line.split()[0]: float(trim_range.LENGTH.findall(line)[0]) for line in text.splitlines()
            if line.startswith("X")}


def test_only_the_bridges_are_scaled():
    found = lengths(trim_range.scaled(CELL, 1.13))
    assert found == pytest.approx({"XR2AP": 16.35, "XR2S": 22.6, "XRFBS": 11.3})
    assert lengths(trim_range.scaled(CELL, 0.87))["XR2S"] == pytest.approx(17.4)


def test_a_missing_bridge_fails():
    with pytest.raises(ValueError):
        trim_range.scaled(CELL.replace("XRFBS", "XRFBX"), 1.13)


def test_a_bridge_of_another_device_fails():
    with pytest.raises(ValueError):
        trim_range.scaled(CELL.replace("res_generic_nd w=0.5 l=20", "res_high_po w=0.5 l=20"), 1.13)
