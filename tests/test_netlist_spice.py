import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "netlist_spice.py"
spec = importlib.util.spec_from_file_location("netlist_spice", SCRIPT)
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

INVERTER = "sky130_fd_sc_hd__clkinv_2"
PORTS = {INVERTER: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}
DESIGN = {"modules": {
    INVERTER: {"ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}},
    "top": {
        "ports": {"CLK": {"direction": "input", "bits": [2]}},
        "netnames": {"CLK": {"bits": [2]}},
        "cells": {"clkload0": {"type": INVERTER, "connections": {"A": [2]}}},
    },
}}


def test_open_output_gets_a_net_of_its_own():
    text = netlist_spice.write("top", DESIGN["modules"]["top"], PORTS, netlist_spice.outputs_of(DESIGN))
    assert "Xclkinv_2_0 CLK VSS VSS VDD VDD open0_Y sky130_fd_sc_hd__clkinv_2" in text.splitlines()


def test_open_input_stops_the_netlist():
    module = {**DESIGN["modules"]["top"], "cells": {"clkload0": {"type": INVERTER, "connections": {"Y": [2]}}}}
    with pytest.raises(SystemExit):
        netlist_spice.write("top", module, PORTS, netlist_spice.outputs_of(DESIGN))


def test_ports_follow_the_order_given():
    module = {
        "ports": {"DOUT": {"direction": "output", "bits": [3]}, "CLK": {"direction": "input", "bits": [2]}},
        "netnames": {},
        "cells": {},
    }
    assert netlist_spice.write("top", module, PORTS, {}, ["CLK", "DOUT"]).splitlines()[0] == ".subckt top VDD VSS CLK DOUT"
    with pytest.raises(SystemExit):
        netlist_spice.write("top", module, PORTS, {}, ["CLK", "D"])
