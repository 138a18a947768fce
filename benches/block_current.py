#!/usr/bin/env python3
"""Supply current of each block: the whole modulator for a short run, with the supply of every block instance sensed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from giabandpassfir import cuts  # noqa: E402
from giabandpassfir.decks import (GUIDES, PERIOD, RESET_CYCLES, ROOT, TOP, count_feedback_errors,  # noqa: E402
                                  command_bench, register_nodes, run_deck, search_trim, stimulus)
from giabandpassfir.measure import block_currents, read_columns  # noqa: E402

SETTLE_CYCLES = 8
RECORD_CYCLES = 32

DRIVERS = [f"XDRV{k}{side}" for k in range(4) for side in "PN"]
CORE_BLOCKS = {"bias": ["XBIAS"], "resonator": ["XRES"], "comparator": ["XCMP"], "register": ["XTAPS"],
               "tap_drivers": DRIVERS}
RESONATOR_BLOCKS = {"ota1": ["XOTA1"], "ota2": ["XOTA2"]}

REGISTER = register_nodes("xdut.xcore")

# a 0 V source in each supply made ngspice converge every branch current to abstol and
# ran 16 times slower, so each supply goes through 1 mohm and its current is read across it
SENSE_OHMS = 1e-3

# the supply node of each subcircuit, as the deck sees it
SUPPLY = {"xdut.xcore": "vdd", "xdut.xcore.xres": "xdut.xcore.vdd_xres"}


def sensed(lines, blocks):
    """Each instance's VDD pin on its own node, tied to VDD through the sense resistor."""
    for instances in blocks.values():
        for instance in instances:
            node = f"vdd_{instance.lower()}"
            lines = cuts.rewire(lines, instance, {0: node})
            lines = cuts.insert(lines, [f"rsense_{instance.lower()} VDD {node} {SENSE_OHMS}"])
    return lines


def copies(folder):
    """The resonator and top files with every block's supply sensed."""
    top = (ROOT / "cells/giabandpassfir.spice").read_text()
    core = sensed(cuts.subcircuit(top, "giabandpassfir_core"), CORE_BLOCKS)
    resonator = sensed(cuts.subcircuit((ROOT / "cells/resonator.spice").read_text(), "resonator"), RESONATOR_BLOCKS)
    paths = []
    # the core is the one sensed; every other subcircuit of the top file goes in unchanged
    whole = list(core)
    for name in cuts.subcircuit_names(top):
        if name.lower() != "giabandpassfir_core":
            whole += cuts.subcircuit(top, name)
    for name, lines in [("resonator_sensed", resonator), ("top_sensed", whole)]:
        path = Path(folder) / f"{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        paths.append(str(path))
    return paths


def probes():
    """{measure name: (supply node, block node)} of every sensed instance."""
    nodes = {}
    for path, blocks in [("xdut.xcore", CORE_BLOCKS), ("xdut.xcore.xres", RESONATOR_BLOCKS)]:
        for instances in blocks.values():
            for instance in instances:
                nodes[instance.lower()] = (SUPPLY[path], f"{path}.vdd_{instance.lower()}")
    return nodes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])

    code, _, _ = search_trim(folder)
    print(f"trim_code = {code}")

    start = (RESET_CYCLES + SETTLE_CYCLES) * PERIOD
    stop = start + RECORD_CYCLES * PERIOD
    window = f"from={start} to={stop}"
    nodes = probes()
    saved = sorted({node for pair in nodes.values() for node in pair} | set(REGISTER))
    control = ["save i(vsup) i(vrefp) i(vrefn) " + " ".join(f"v({node})" for node in saved),
               f"tran 10n {stop} 0 100n",
               f"meas tran supply avg i(vsup) {window}",
               f"meas tran refp avg i(vrefp) {window}",
               f"meas tran refn avg i(vrefn) {window}"]
    for name, (supply_node, block_node) in nodes.items():
        control += [f"let i_{name} = (v({supply_node}) - v({block_node})) / {SENSE_OHMS}",
                    f"meas tran {name} avg i_{name} {window}"]
    control += ["wrdata register.txt " + " ".join(f"v({node})" for node in REGISTER)]
    values = run_deck(folder, "block_current", stimulus(supply, code, 0), control,
                      circuit=(TOP, GUIDES), parents=copies(folder))

    blocks = CORE_BLOCKS | RESONATOR_BLOCKS
    currents, total, rest = block_currents(values, {name: [i.lower() for i in group] for name, group in blocks.items()},
                                           "supply", list(CORE_BLOCKS))
    for name, current in currents.items():
        print(f"{name}_ua = {current:.2f}")
    print(f"idd_ua = {total:.2f}")
    print(f"unaccounted_ua = {rest:.3f}")
    print(f"vrefp_ua = {-values['refp'] * 1e6:.2f}")
    print(f"vrefn_ua = {-values['refn'] * 1e6:.2f}")

    time, waves = read_columns(folder / "register.txt", len(REGISTER))
    print(f"feedback_errors = {sum(count_feedback_errors(time, waves, supply, RESET_CYCLES + 2))}")


if __name__ == "__main__":
    command_bench("block_current", main)
