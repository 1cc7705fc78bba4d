"""HBT terminals of a flattened SPICE deck, and their operating points."""

import re

HBT_PREFIX = "npn13g2"


class NetlistError(ValueError):
    """Raised when a deck or an operating-point dump cannot be read."""


def logical_lines(text):
    """Join continuation lines and drop comments, lowercased as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].lower()
            continue
        lines.append(stripped.lower())
    return lines


def _split_instance(tokens):
    """Nodes and subcircuit name of an X line (tokens after the name)."""
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 2:
        raise NetlistError(f"instance {tokens[0] if tokens else '?'} has no nodes")
    return positional[1:-1], positional[-1]


def parse(text):
    """Subcircuits (name -> (ports, instance lines)) and the top-level instance lines."""
    subcircuits = {}
    top = []
    current = None
    in_control = False
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            parts = [token for token in line.split()[1:] if "=" not in token]
            if not parts:
                raise NetlistError(".subckt without a name")
            current = parts[0]
            subcircuits[current] = (parts[1:], [])
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            (subcircuits[current][1] if current else top).append(line.split())
    return subcircuits, top


def hbt_terminals(text):
    """(instance path, collector node, emitter node) of every npn13G2 in the deck."""
    subcircuits, top = parse(text)
    found = []

    def walk(instances, prefix, mapping):
        for tokens in instances:
            nodes, model = _split_instance(tokens)
            name = prefix + tokens[0]
            full = [node if node == "0" else mapping.get(node, prefix + node) for node in nodes]
            if model.startswith(HBT_PREFIX):
                if len(full) < 3:
                    raise NetlistError(f"HBT {name} has fewer than three nodes")
                found.append((name, full[0], full[2]))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(full):
                    raise NetlistError(f"{name}: {len(full)} nodes for {len(ports)} ports of {model}")
                walk(body, name + ".", dict(zip(ports, full)))

    walk(top, "", {})
    if not found:
        raise NetlistError("no npn13G2 instance in the deck")
    return found


def read_operating_point(text):
    """Node voltages from ngspice's 'print all' of an operating point."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise NetlistError(f"unreadable operating-point line: {line!r}")
        values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise NetlistError("empty operating point")
    return values


def collector_emitter_volts(terminals, voltages):
    """VCE of each HBT, from node voltages (ground is 0 V)."""
    def voltage(node):
        if node in ("0", "gnd"):
            return 0.0
        if node not in voltages:
            raise NetlistError(f"node {node} missing from the operating point")
        return voltages[node]

    return {name: voltage(collector) - voltage(emitter) for name, collector, emitter in terminals}
