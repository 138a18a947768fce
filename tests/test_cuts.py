import pytest

from giabandpassfir.cuts import differential_break, rename, rewire, subcircuit, subcircuit_names

NETLIST = """* two cells
.subckt amp VDD VSS INP INN OUT
XM1 OUT INP s VSS nfet w=1
+ l=2
XM2 d INN s VSS nfet w=1 l=2
.ends amp
.subckt other A
R1 A 0 1k
.ends
"""


def test_subcircuit_block_with_continuation():
    lines = subcircuit(NETLIST, "amp")
    assert lines[0].startswith(".subckt amp")
    assert lines[-1].startswith(".ends")
    assert "XM1 OUT INP s VSS nfet w=1 l=2" in lines


def test_rewire_moves_one_gate():
    lines = rewire(subcircuit(NETLIST, "amp"), "xm2", {1: "g"})
    assert "XM2 d g s VSS nfet w=1 l=2" in lines
    assert any(line.startswith("XM1 OUT INP s") for line in lines)


def test_differential_break_inserts_probe_before_ends():
    lines = differential_break(["x1 vdd vss vgp vgn out x", ".ends"], "x1", "vgp", "vgn", 2)
    assert lines[0] == "x1 vdd vss cutp cutn out x"
    assert "lcutp vgp cutp 1g" in lines and "lcutn vgn cutn 1g" in lines
    assert lines[-1] == ".ends"


def test_rename():
    assert rename(subcircuit(NETLIST, "other"), "copy")[0] == ".subckt copy A"


@pytest.mark.parametrize("name", ["missing", "ends"])
def test_subcircuit_missing_fails(name):
    with pytest.raises(ValueError):
        subcircuit(NETLIST, name)


def test_rewire_missing_instance_or_node_fails():
    lines = subcircuit(NETLIST, "amp")
    with pytest.raises(ValueError):
        rewire(lines, "XM9", {1: "g"})
    with pytest.raises(ValueError):
        rewire(lines, "XM1", {9: "g"})


def test_subcircuit_names_in_order():
    assert subcircuit_names(NETLIST) == ["amp", "other"]
