"""Loop breaks in copies of the project's subcircuits, for the stability benches."""

import re


def subcircuit_names(text):
    """Names of the subcircuits that a netlist defines, in their order."""
    return re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)


def subcircuit(text, name):
    """The lines of one .subckt ... .ends block of a netlist."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"{len(starts)} definitions of subcircuit {name}")
    stops = [i for i in range(starts[0], len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)]
    if not stops:
        raise ValueError(f"subcircuit {name} has no .ends")
    block = lines[starts[0]:stops[0] + 1]
    # join continuation lines so that every instance is one line
    joined = []
    for line in block:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def rewire(lines, instance, nodes):
    """Replace the nodes of one instance, {position: new node}, counting from its first node."""
    hits = [i for i, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} instances named {instance}")
    words = lines[hits[0]].split()
    for position, node in nodes.items():
        if not 0 <= position < len(words) - 2:
            raise ValueError(f"{instance} has no node {position}")
        words[1 + position] = node
    lines = list(lines)
    lines[hits[0]] = " ".join(words)
    return lines


def insert(lines, extra):
    """Add lines just before .ends."""
    return lines[:-1] + list(extra) + lines[-1:]


def rename(lines, name):
    words = lines[0].split()
    return [" ".join([words[0], name, *words[2:]])] + lines[1:-1] + [".ends"]


def differential_break(lines, instance, plus, minus, first):
    """Cut the two input pins of an amplifier instance (nodes first and first + 1) from their nets.

    An inductor keeps the DC path, so the operating point is the closed loop's, and a
    capacitor brings in a 1 V differential test signal.
    """
    lines = rewire(lines, instance, {first: "cutp", first + 1: "cutn"})
    return insert(lines, [
        f"lcutp {plus} cutp 1g",
        f"lcutn {minus} cutn 1g",
        "ccutp cutp testp 1",
        "ccutn cutn testn 1",
        "vtestp testp 0 dc 0 ac 0.5",
        "vtestn testn 0 dc 0 ac -0.5",
    ])
