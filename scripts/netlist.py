"""HBT terminals of a flattened SPICE deck, and their operating points."""

import os
import re
import subprocess
import time
from pathlib import Path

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


def circuit_lines(text):
    """(subcircuit or None, line) of every circuit line, outside .control blocks and .subckt/.ends cards."""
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
            yield current, line
        elif word == ".ends":
            current = None
        else:
            yield current, line


def parse(text):
    """Subcircuits (name -> (ports, instance lines)) and the top-level instance lines."""
    subcircuits = {}
    top = []
    for current, line in circuit_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            subcircuits[current] = ([token for token in line.split()[1:] if "=" not in token][1:], [])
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


# Nodes of the primitive elements, by their first letter
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4,
                   "q": 3, "m": 4}


def net_devices(text):
    """Each node of the flattened deck, with the models (or element letters) of the leaves on it.

    An instance of a subcircuit that the deck does not define, such as a kit
    device, is a leaf.
    """
    subcircuits, top = parse(text)
    primitives = {None: []}
    for current, line in circuit_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            primitives[current] = []
        elif word[0] in PRIMITIVE_NODES:
            tokens = line.split()
            count = PRIMITIVE_NODES[word[0]]
            if len(tokens) <= count:
                raise NetlistError(f"element {tokens[0]} has fewer than {count} nodes")
            primitives.setdefault(current, []).append((word[0], tokens[1:count + 1]))
    found = {}

    def add(node, model):
        found.setdefault(node, set()).add(model)

    def walk(name, prefix, mapping):
        def full(node):
            return node if node == "0" else mapping.get(node, prefix + node)
        for letter, nodes in primitives.get(name, []):
            for node in nodes:
                add(full(node), letter)
        for tokens in (subcircuits[name][1] if name else top):
            nodes, model = _split_instance(tokens)
            if model in subcircuits:
                ports, _ = subcircuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{prefix + tokens[0]}: {len(nodes)} nodes for {len(ports)} ports of {model}")
                walk(model, prefix + tokens[0] + ".", dict(zip(ports, map(full, nodes))))
            else:
                for node in nodes:
                    add(full(node), model)

    walk(None, "", {})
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


def run_deck(folder, name, text, root, expected, timeout):
    """Run one deck with ngspice in the folder; return the reason it failed (None when it did not) and its time."""
    path = Path(folder) / name
    path.write_text(text)
    for output in expected:
        (Path(folder) / output).unlink(missing_ok=True)
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "ROOT": str(root)}, timeout=timeout)
    log = run.stdout + run.stderr
    path.with_suffix(".log").write_text(log)
    missing = [output for output in expected if not (Path(folder) / output).is_file()]
    failed = [line for line in log.splitlines()
              if "error" in line.lower() and "no error" not in line.lower() or "solution failed" in line.lower()]
    reason = None
    if run.returncode != 0 or missing or failed:
        reason = f"exit {run.returncode}" if run.returncode else (f"no {missing[0]}" if missing else failed[0])
        reason = f"{name} failed ({reason}), see {path.with_suffix('.log')}"
    return reason, time.monotonic() - start
