"""Bleed array checks at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import codes
import netlist
import post
import seed
from rfmeas import NOMINAL_CODES

NODES = ("ip", "in", "qp", "qn")
PATHS = ("i", "q")
BITS = ("mag2", "mag1", "mag0")
PINS = tuple(f"{path}_{bit}" for path in PATHS for bit in BITS)

# Power-on: state 0 holds the largest bleed (Q at code 0), state 1 bleeds both VGAs
POWER_ON_STATES = (0, 1)
POWER_ON_STOP_S = 16e-9
RAMP_S = 1e-9
DEADLINE_S = 10e-9

# Code steps follow the function testbench's pins
STEPS_STOP_S = codes.START_S + len(NOMINAL_CODES) * codes.STEP_S
# Settling to 1 %: of its own value at power-on, of the input transistor's current after a code step
TOLERANCE = 0.01
# A node with no weight on settles to zero, so its errors are taken against the bit-0 weight
FLOOR_A = 0.01 * 7 * 50e-6

# Gate driver devices in the bias cell
DRIVER_REFERENCE = "@n.xdut.xbias.xmbd.nsg13_hv_pmos"
DRIVER_FOLLOWER = "@q.xdut.xbias.xqbf.qnpn13g2[ic]"

# Headroom: code 0 (all weights on) and code 3 (the MSB alone) of each VGA
HEADROOM_CODES = ((0, 3), (3, 0))


class CheckError(RuntimeError):
    """Raised when a deck fails or its data cannot be read."""


def instance_nodes(tokens):
    positional = [token for token in tokens[1:] if "=" not in token]
    return positional[:-1], positional[-1]


def find_devices(text):
    """Vector names of the input transistors, tail units and bleed devices of the chain."""
    subcircuits, _ = netlist.parse(text)
    for name in ("interpolator", "bleed"):
        if name not in subcircuits:
            raise CheckError(f"the netlist has no {name} subcircuit")
    inputs = {node: [] for node in NODES}
    tails = {path: [] for path in PATHS}
    for tokens in subcircuits["interpolator"][1]:
        nodes, model = instance_nodes(tokens)
        if not model.startswith(netlist.HBT_PREFIX):
            continue
        collector, base = nodes[0], nodes[1]
        vector = f"@q.xdut.xcore.{tokens[0]}.qnpn13g2[ic]"
        for node in NODES:
            if collector == f"c{node[0]}_{node[1]}" and base == f"{node[0]}_{node[1]}":
                inputs[node].append(vector)
        for path in PATHS:
            # Tail units take their bases from the follower (tail_base_*), or from the reference itself
            if base in (f"tail_{path}", f"tail_base_{path}") and collector not in (f"tail_{path}", base):
                tails[path].append(vector)

    switches, sources = {}, {}
    for tokens in subcircuits["bleed"][1]:
        nodes, model = instance_nodes(tokens)
        if not model.startswith("sg13_hv_pmos"):
            continue
        drain, gate, source = nodes[:3]
        if drain in ("bl_p", "bl_n"):
            switches[tokens[0]] = (drain[-1], gate, source)
        elif gate == "vbp":
            sources[drain] = tokens[0]

    # Pair each switch with the source above it
    bleed = {node: [] for node in NODES}
    for name, (side, gate, middle) in switches.items():
        if middle not in sources:
            raise CheckError(f"switch {name} has no current source above it")
        for path in PATHS:
            bleed[path + side].append({"bit": gate, "switch": f"@n.xdut.xbleed_{path}.{name}.nsg13_hv_pmos",
                                       "source": f"@n.xdut.xbleed_{path}.{sources[middle]}.nsg13_hv_pmos"})
    for label, found, count in (("input transistor", inputs, 1), ("tail", tails, 1), ("bleed", bleed, 3)):
        for key, vectors in found.items():
            if len(vectors) < count:
                raise CheckError(f"found {len(vectors)} {label} devices for {key}")
    return {"input": inputs, "tail": tails, "bleed": bleed}


def current_vectors(devices):
    """Every device current that the checks read."""
    vectors = [vector for group in ("input", "tail") for names in devices[group].values() for vector in names]
    vectors += [weight["switch"] + "[ids]" for weights in devices["bleed"].values() for weight in weights]
    return vectors


def voltage_vectors():
    return ["v(xdut.vbp)", "v(xdut.vbn)", "v(xdut.tail_i)", "v(xdut.tail_q)"] + [f"v({pin})" for pin in PINS]


def print_lines(vectors, output):
    """Control lines that append each value to a file, a few to a line."""
    return [f"print {' '.join(vectors[index:index + 8])} >> {output}" for index in range(0, len(vectors), 8)]


def header_lines(title, header, cells, root):
    return [title, f".include {header}", f".include {cells}", f".include {root}/benches/fixture.spice"]


def fixture_lines():
    return ["rsource rf_in 0 50", "rload out_p out_n 100"]


def held_drivers(code_i, code_q):
    """Code pins that rise with the supply to the levels of one code pair."""
    lines = []
    for pin, level in zip(codes.PINS, codes.pin_levels(code_i, code_q)):
        wave = f"pwl(0 0 {RAMP_S:g} {{vdd}})" if level else ""
        lines.append(f"vcode_{pin} {pin}_drv 0 dc 0 {wave}".rstrip())
    return lines


def power_on_deck(root, header, cells, devices, state):
    vectors = current_vectors(devices) + voltage_vectors()
    lines = header_lines(f"Rubiqa bleed from power-on, state {state}", header, cells, root)
    lines += [f"vsupply vcc 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})",
              f"iref_bench vcc iref dc 100u pwl(0 0 {RAMP_S:g} 100u)"]
    lines += held_drivers(*NOMINAL_CODES[state]) + fixture_lines()
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"let k = {state}",
               f".include {root}/benches/seed.ctl", f".include {root}/benches/state.ctl", "op"]
    control += print_lines(vectors, f"settled_{state}.txt")
    control += [f"save {' '.join(vectors)}", f"tran 5p {POWER_ON_STOP_S:g} 0 20p",
                f"wrdata power_on_{state}.txt {' '.join(vectors)}"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def steps_deck(root, header, cells, devices):
    vectors = current_vectors(devices) + voltage_vectors()
    lines = header_lines("Rubiqa bleed through the code steps", header, cells, root)
    lines += [f".include {root}/build/benches/codes_pwl.spice",
              f"vsupply vcc 0 dc {{vdd}} pwl(0 0 {RAMP_S:g} {{vdd}})",
              f"iref_bench vcc iref dc 100u pwl(0 0 {RAMP_S:g} 100u)"] + fixture_lines()
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "let k = 0",
               f"while k < {len(NOMINAL_CODES)}", f".include {root}/benches/seed.ctl",
               f".include {root}/benches/state.ctl", "op", 'set state = "$&k"']
    control += print_lines(vectors, "settled_{$state}.txt")
    control += ["let k = k + 1", "end", f"save {' '.join(vectors)}",
                f"tran 2p {STEPS_STOP_S:g} 0 5p", f"wrdata steps.txt {' '.join(vectors)}"]
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def headroom_deck(root, header, cells, devices):
    quantities = []
    for weights in devices["bleed"].values():
        for weight in weights:
            quantities += [weight["source"] + f"[{name}]" for name in ("vds", "vdss", "vgs", "vth", "ids")]
            quantities += [weight["switch"] + f"[{name}]" for name in ("vds", "ids")]
    quantities += [vector for group in ("input", "tail") for names in devices[group].values() for vector in names]
    quantities += [f"{DRIVER_REFERENCE}[{name}]" for name in ("vds", "vdss", "ids")]
    quantities += [DRIVER_FOLLOWER, "v(xdut.xbias.blow)"]
    quantities += ["v(xdut.vbp)", "v(vcc)"] + [f"v(xdut.bl_{node})" for node in NODES]
    quantities += [f"v(xdut.xcore.c{node[0]}_{node[1]})" for node in NODES]
    lines = header_lines("Rubiqa bleed headroom", header, cells, root)
    lines += [f".include {root}/benches/codes_dc.spice", f".include {root}/build/benches/nodeset_law.spice",
              "vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u"] + fixture_lines()
    control = ["set num_threads=1"]
    for code_i, code_q in HEADROOM_CODES:
        path, code = ("q", code_q) if code_i == 0 else ("i", code_i)
        control += [f"let code_i = {code_i}", f"let code_q = {code_q}",
                    f".include {root}/build/benches/seed_corner.ctl",
                    f"alterparam seed_state = {seed.law_index(path, code)}", "reset",
                    f".include {root}/benches/code.ctl", "op"]
        control += print_lines(quantities, f"headroom_{code_i}_{code_q}.txt")
    return "\n".join(lines + [".control"] + control + [".endc", ".end"]) + "\n"


def simulate(folder, name, text, root, expected):
    """Run one deck with ngspice in the folder; fail if it errs or leaves an expected file out."""
    reason, seconds = netlist.run_deck(folder, name, text, root, expected, timeout=3600)
    if reason:
        raise CheckError(reason)
    print(f"bleed: {name} took {seconds:.1f} s")


def read_printed(path):
    """Values of ngspice print lines (name = value)."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise CheckError(f"{path} holds no values")
    return values


def read_wave(path):
    try:
        return post.read_wrdata(path)
    except post.DataError as error:
        raise CheckError(str(error)) from None


def check_settled(values, devices, path):
    """Refuse an operating point that fell back to a dead circuit."""
    current = totals(values, devices)
    low = [node for node in NODES if current[f"input_{node}"] < 1e-3]
    if low:
        raise CheckError(f"{path}: input transistor {low[0]} carries under 1 mA, so the operating point failed")
    return current


def totals(values, devices):
    """Bleed, input-transistor and tail currents (A) from a table of device values."""
    def total(vectors):
        return sum(np.real(values[vector.lower()]) for vector in vectors)

    result = {}
    for node in NODES:
        result[f"bleed_{node}"] = total([weight["switch"] + "[ids]" for weight in devices["bleed"][node]])
        result[f"input_{node}"] = total(devices["input"][node])
    for path in PATHS:
        result[f"tail_{path}"] = total(devices["tail"][path])
    return result


def settle_time(time_s, wave, final, tolerance, start):
    """Time after start from which the wave stays within tolerance of final (0 if it always does)."""
    keep = time_s >= start
    outside = np.nonzero(np.abs(wave[keep] - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time_s[keep]
    if last + 1 >= times.size:
        return np.inf
    return float(times[last + 1] - start)


def crossing(time_s, wave, level):
    """First time the wave reaches level, or inf."""
    above = np.nonzero(wave >= level)[0]
    return float(time_s[above[0]]) if above.size else np.inf


def power_on_figures(folder, devices, state):
    path = Path(folder) / f"settled_{state}.txt"
    settled = check_settled(read_printed(path), devices, path)
    wave = read_wave(Path(folder) / f"power_on_{state}.txt")
    time_s = np.real(wave["time"])
    now = totals(wave, devices)
    figures = {}
    for name, final in settled.items():
        if abs(final) < FLOOR_A:
            continue
        figures[f"{name}_final_ma"] = final * 1e3
        figures[f"{name}_half_ns"] = crossing(time_s, now[name] / final, 0.5) * 1e9
        figures[f"{name}_settle_ns"] = settle_time(time_s, now[name], final, TOLERANCE * abs(final), 0.0) * 1e9
        deadline = np.argmin(np.abs(time_s - DEADLINE_S))
        figures[f"{name}_error_at_deadline_pct"] = (now[name][deadline] - final) / abs(final) * 100
    for node in NODES:
        bleed, source = now[f"bleed_{node}"], now[f"input_{node}"]
        if abs(settled[f"bleed_{node}"]) < FLOOR_A:
            continue
        # Before the input transistor conducts, the array only passes the charge that the supply ramp
        # couples into its drains, so the check of the ratio starts at 5 % of the input's current
        live = source > 0.05 * settled[f"input_{node}"]
        start = np.argmax(live)
        figures[f"ramp_peak_{node}_ua"] = float(np.max(bleed[:start], initial=0.0)) * 1e6
        figures[f"k_peak_{node}"] = float(np.max(bleed[start:] / source[start:]))
        figures[f"k_final_{node}"] = settled[f"bleed_{node}"] / settled[f"input_{node}"]
    for name in ("vbp", "vbn"):
        final = read_printed(Path(folder) / f"settled_{state}.txt")[f"v(xdut.{name})"]
        values = np.real(wave[f"v(xdut.{name})"])
        figures[f"{name}_settle_ns"] = settle_time(time_s, values, final, 1e-3, 0.0) * 1e9
    return figures


def step_figures(folder, devices):
    wave = read_wave(Path(folder) / "steps.txt")
    time_s = np.real(wave["time"])
    now = totals(wave, devices)
    vbp = np.real(wave["v(xdut.vbp)"])
    rows = []
    for k in range(1, len(NOMINAL_CODES)):
        path = Path(folder) / f"settled_{k}.txt"
        printed = read_printed(path)
        settled = check_settled(printed, devices, path)
        start = codes.START_S + k * codes.STEP_S
        window = (time_s >= start) & (time_s <= start + codes.STEP_S)
        row = {"state": k, "vbp_kick_mv": float(np.max(np.abs(vbp[window] - printed["v(xdut.vbp)"]))) * 1e3}
        worst = 0.0
        end = np.argmin(np.abs(time_s - (start + codes.STEP_S)))
        for node in NODES:
            final = settled[f"bleed_{node}"]
            tolerance = TOLERANCE * settled[f"input_{node}"]
            inside = time_s <= start + codes.STEP_S
            settle = settle_time(time_s[inside], now[f"bleed_{node}"][inside], final, tolerance, start)
            row[f"settle_{node}_ns"] = settle * 1e9
            row[f"end_{node}_pct"] = (now[f"bleed_{node}"][end] - final) / max(abs(final), FLOOR_A) * 100
            worst = max(worst, settle)
        row["settle_ns"] = worst * 1e9
        rows.append(row)
    return rows, pin_edges(time_s, wave)


def pin_edges(time_s, wave):
    """Worst 10 to 90 % rise and fall time of each magnitude pin after the power-on ramp."""
    edges = {}
    for pin in PINS:
        values = np.real(wave[f"v({pin})"])
        high = np.max(values)
        rises, falls = [], []
        for k in range(1, len(NOMINAL_CODES)):
            start = codes.START_S + k * codes.STEP_S
            window = (time_s >= start) & (time_s <= start + codes.STEP_S)
            segment, times = values[window], time_s[window]
            if segment.size < 2 or abs(segment[-1] - segment[0]) < 0.5 * high:
                continue
            if segment[-1] > segment[0]:
                rises.append(crossing(times, segment, 0.9 * high) - crossing(times, segment, 0.1 * high))
            else:
                falls.append(crossing(times, -segment, -0.1 * high) - crossing(times, -segment, -0.9 * high))
        edges[pin] = (max(rises, default=0.0) * 1e12, max(falls, default=0.0) * 1e12)
    return edges


def headroom_figures(folder, devices):
    rows = []
    for code_i, code_q in HEADROOM_CODES:
        path = Path(folder) / f"headroom_{code_i}_{code_q}.txt"
        values = read_printed(path)
        current = check_settled(values, devices, path)
        for node in NODES:
            code = code_i if node[0] == "i" else code_q
            for weight in devices["bleed"][node]:
                source, switch = weight["source"].lower(), weight["switch"].lower()
                if values[f"{switch}[ids]"] < FLOOR_A:
                    continue
                rows.append({"code": code, "node": node, "bit": weight["bit"],
                             "vds": values[f"{source}[vds]"], "vdsat": values[f"{source}[vdss]"],
                             "margin": values[f"{source}[vds]"] - values[f"{source}[vdss]"],
                             "switch_drop": values[f"{switch}[vds]"], "ids_ua": values[f"{switch}[ids]"] * 1e6})
            rows.append({"code": code, "node": node, "bit": "all",
                         "k": current[f"bleed_{node}"] / current[f"input_{node}"],
                         "bleed_ma": current[f"bleed_{node}"] * 1e3, "input_ma": current[f"input_{node}"] * 1e3})
    return rows


def check_power_on(root, folder, header, cells, devices):
    figures = {}
    for state in POWER_ON_STATES:
        simulate(folder, f"power_on_{state}.sp", power_on_deck(root, header, cells, devices, state), root,
                 [f"power_on_{state}.txt", f"settled_{state}.txt"])
        for name, value in power_on_figures(folder, devices, state).items():
            figures[f"s{state}_{name}"] = value
    settles = [value for name, value in figures.items() if name.endswith("_settle_ns") and "bleed_" in name]
    figures["bleed_settle_max_ns"] = max(settles)
    figures["bleed_error_at_deadline_max_pct"] = max(abs(value) for name, value in figures.items()
                                                     if name.endswith("_error_at_deadline_pct") and "bleed_" in name)
    figures["k_peak_max"] = max(value for name, value in figures.items() if "_k_peak_" in name)
    figures["ramp_peak_max_ua"] = max(value for name, value in figures.items() if "_ramp_peak_" in name)
    return figures


def check_steps(root, folder, header, cells, devices):
    simulate(folder, "steps.sp", steps_deck(root, header, cells, devices), root,
             ["steps.txt"] + [f"settled_{k}.txt" for k in range(len(NOMINAL_CODES))])
    rows, edges = step_figures(folder, devices)
    print("bleed: state  vbp kick (mV)  settle ip / in / qp / qn (ns)  error at the end ip / in / qp / qn (%)")
    for row in rows:
        print(f"bleed: {row['state']:5d}  {row['vbp_kick_mv']:13.2f}  " +
              " / ".join(f"{row[f'settle_{node}_ns']:.3f}" for node in NODES) + "  " +
              " / ".join(f"{row[f'end_{node}_pct']:+.2f}" for node in NODES))
    print("bleed: pin  rise 10-90 (ps)  fall 90-10 (ps)")
    for pin, (rise, fall) in edges.items():
        print(f"bleed: {pin}  {rise:.1f}  {fall:.1f}")
    return {"step_settle_max_ns": max(row["settle_ns"] for row in rows),
            "step_vbp_kick_max_mv": max(row["vbp_kick_mv"] for row in rows),
            "step_end_error_max_pct": max(abs(row[f"end_{node}_pct"]) for row in rows for node in NODES),
            "pin_edge_max_ps": max(max(pair) for pair in edges.values())}


def check_headroom(root, folder, header, cells, devices):
    simulate(folder, "headroom.sp", headroom_deck(root, header, cells, devices), root,
             [f"headroom_{code_i}_{code_q}.txt" for code_i, code_q in HEADROOM_CODES])
    rows = headroom_figures(folder, devices)
    print("bleed: code node bit  VDS (V)  VDSAT (V)  margin (V)  switch drop (V)  current (uA)")
    for row in rows:
        if row["bit"] != "all":
            print(f"bleed: {row['code']:4d} {row['node']:4s} {row['bit']:4s}  {row['vds']:.3f}  {row['vdsat']:.3f}"
                  f"  {row['margin']:.3f}  {row['switch_drop']:.3f}  {row['ids_ua']:.1f}")
    for row in rows:
        if row["bit"] == "all":
            print(f"bleed: code {row['code']} node {row['node']}: bleed {row['bleed_ma']:.3f} mA, "
                  f"input {row['input_ma']:.3f} mA, k = {row['k']:.4f}")
    values = read_printed(Path(folder) / f"headroom_{HEADROOM_CODES[0][0]}_{HEADROOM_CODES[0][1]}.txt")
    reference = DRIVER_REFERENCE.lower()
    print(f"bleed: driver sink drain {values['v(xdut.xbias.blow)']:.3f} V; reference VDS {values[reference + '[vds]']:.3f} V against VDSAT "
          f"{values[reference + '[vdss]']:.3f} V, {values[reference + '[ids]'] * 1e6:.1f} uA; "
          f"follower {values[DRIVER_FOLLOWER.lower()] * 1e6:.1f} uA")
    weights = [row for row in rows if row["bit"] != "all"]
    ratios = [row for row in rows if row["bit"] == "all"]
    return {"mcs_margin_min_v": min(row["margin"] for row in weights),
            "switch_drop_max_v": max(row["switch_drop"] for row in weights),
            "k_code0_max": max(row["k"] for row in ratios if row["code"] == 0),
            "k_code0_min": min(row["k"] for row in ratios if row["code"] == 0),
            "k_code3_max": max(row["k"] for row in ratios if row["code"] == 3),
            "sink_drain_v": values["v(xdut.xbias.blow)"],
            "reference_ua": values[reference + "[ids]"] * 1e6,
            "follower_ua": values[DRIVER_FOLLOWER.lower()] * 1e6}


CHECKS = {"power_on": check_power_on, "steps": check_steps, "headroom": check_headroom}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("--root", default=".", help="project folder")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"bleed: {error.args[0]} is not set", file=sys.stderr)
        return 1
    print(f"bleed: {args.check} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    try:
        devices = find_devices(Path(cells).read_text())
        figures = CHECKS[args.check](root, folder, header, cells, devices)
    except (CheckError, netlist.NetlistError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bleed: {args.check} failed: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
