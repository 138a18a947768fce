import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("trim_range", Path(__file__).resolve().parents[1] / "benches/trim_range.py")
trim_range = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_range)

CORE = """* extracted
.subckt resonator_core VSS VGP VGN
X0 X1P J2P VSS sky130_fd_pr__res_high_po_0p69 l=16.35
X1 J2P J2N VSS sky130_fd_pr__res_generic_nd w=0.5 l=20
X2 JFP JFN VSS sky130_fd_pr__res_generic_nd w=0.5 l=10
X3 N0 A sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
.ends
"""


def lengths(lines):
    return {line.split()[0]: float(trim_range.LENGTH.findall(line)[0]) for line in lines
            if line.startswith("X") and trim_range.LENGTH.findall(line)}


def core():
    return trim_range.cuts.subcircuit(CORE, "resonator_core")


def test_only_the_bridges_are_scaled():
    found = lengths(trim_range.scaled(core(), 1.13))
    assert found == pytest.approx({"X0": 16.35, "X1": 22.6, "X2": 11.3, "X3": 3.72})
    assert lengths(trim_range.scaled(core(), 0.87))["X1"] == pytest.approx(17.4)


def test_a_missing_bridge_fails():
    lines = [line for line in core() if not line.startswith("X2")]
    with pytest.raises(ValueError):
        trim_range.scaled(lines, 1.13)


def test_a_third_diffusion_resistor_fails():
    lines = core()
    lines.insert(1, "X9 A B VSS sky130_fd_pr__res_generic_nd w=0.5 l=5")
    with pytest.raises(ValueError):
        trim_range.scaled(lines, 1.13)


def test_the_resonator_copy_uses_the_scaled_core():
    lines = trim_range.copies(CORE, "diffusion_low", 0.87)
    assert lines[0].split()[1] == "resonator_core_diffusion_low"
    passive = [line for line in lines if line.startswith("XPASSIVE")]
    assert len(passive) == 1 and passive[0].split()[-1] == "resonator_core_diffusion_low"
    assert lengths(lines)["X2"] == pytest.approx(8.7)
