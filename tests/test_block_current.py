import importlib.util
from pathlib import Path

from giabandpassfir.cuts import subcircuit_names

ROOT = Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("block_current", ROOT / "benches/block_current.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def defined(text):
    return {name.lower() for name in subcircuit_names(text)}


def test_sensed_top_defines_every_subcircuit_of_the_top_file(tmp_path):
    # the top file's own subcircuits must all come along, or ngspice stops on an unknown subckt
    _, top = bench().copies(tmp_path)
    text = Path(top).read_text()
    assert defined((ROOT / "cells/giabandpassfir.spice").read_text()) <= defined(text)
    assert "rsense_" in text
