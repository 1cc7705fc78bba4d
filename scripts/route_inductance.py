"""Route inductance of the drawn core, estimated from its route lengths.

Magic extracts no inductance, so this writes a copy of the interpolator's
schematic netlist with an inductor in series with each emitter, base and
collector route, at a given inductance per micrometre of the lengths that the
layout script prints.
"""

import argparse
import re
import sys
from pathlib import Path

ROUTES = {
    "input-pair emitter to the tail": "pair_emitter",
    "quad emitter to the input pair": "quad_emitter",
    "input-pair base to its port": "pair_base",
    "quad base to its trunk": "quad_base",
    "quad collector to the out_p load": "collector_p",
    "quad collector to the out_n load": "collector_n",
}


class RouteError(RuntimeError):
    """Raised when the route lengths or the netlist cannot be read."""


def read_routes(log_text):
    """Route lengths in um by core (I, Q) and route kind, from the layout log."""
    routes = {}
    lines = log_text.splitlines()
    for index, line in enumerate(lines):
        match = re.match(r"layout: ([IQ]) (.+?)\s+(\d+) routes,", line)
        if not match:
            continue
        core, name, count = match.group(1), match.group(2).strip(), int(match.group(3))
        if name not in ROUTES:
            raise RouteError(f"unknown route '{name}'")
        try:
            values = [float(value) for value in lines[index + 1].split()[1:]]
        except (IndexError, ValueError):
            raise RouteError(f"the lengths of '{name}' are garbled") from None
        if len(values) != count:
            raise RouteError(f"'{name}' lists {len(values)} lengths for {count} routes")
        routes[(core, ROUTES[name])] = values
    missing = [(core, kind) for core in "IQ" for kind in ROUTES.values() if (core, kind) not in routes]
    if missing:
        raise RouteError(f"no lengths for {missing[0][0]} {missing[0][1]}")
    return routes


GROUPS = {"emitter": ("e",), "trunk": ("trunk",), "all": ("",)}


def with_inductance(netlist, routes, ph_per_um, group="all"):
    """The netlist with series route inductors, in pH at ph_per_um a micrometre.

    Routes outside the group get 1 fH, so that every run has the same nodes.
    """
    extra = []

    def inductor(name, node_a, node_b, length):
        picohenry = length * ph_per_um if name.startswith(GROUPS[group]) else 0.001
        extra.append(f"lroute_{name} {node_a} {node_b} {picohenry:.3f}p")

    out = []
    for line in netlist.splitlines():
        fields = line.split()
        unit = re.match(r"X(Q|R)([IQ])(IN[12]|[1-4]|DEG[12])\[(\d+)\]$", fields[0]) if fields else None
        if not unit:
            out.append(line)
            continue
        kind, core, part, k = unit.group(1), unit.group(2), unit.group(3), int(unit.group(4))
        tag = f"{core}{part}_{k}".lower()
        if kind == "R" and part.startswith("DEG"):
            side = int(part[-1]) - 1
            length = routes[(core, "pair_emitter")][2 * k + side]
            inductor(f"e{tag}", f"{fields[2]}_route_{tag}", fields[2], length)
            fields[2] = f"{fields[2]}_route_{tag}"
        elif kind == "R" and part in "1234":
            length = routes[(core, "quad_emitter")][4 * (int(part) - 1) + k]
            inductor(f"e{tag}", f"{fields[2]}_route_{tag}", fields[2], length)
            fields[2] = f"{fields[2]}_route_{tag}"
        elif kind == "Q" and part.startswith("IN"):
            side = int(part[-1]) - 1
            taps = routes[(core, "pair_base")][side::2]
            base = fields[2]
            previous, previous_length = base, 0.0
            for tap in range(k + 1):
                node = f"{base}_tap{side}_{tap}"
                if not any(item.startswith(f"lroute_trunk{core}{side}_{tap} ".lower()) for item in extra):
                    inductor(f"trunk{core}{side}_{tap}".lower(), previous, node, taps[tap] - previous_length)
                previous, previous_length = node, taps[tap]
            fields[2] = previous
        elif kind == "Q" and part in "1234":
            quad = int(part)
            inductor(f"b{tag}", fields[2], f"{fields[2]}_route_{tag}", routes[(core, "quad_base")][4 * (quad - 1) + k])
            fields[2] = f"{fields[2]}_route_{tag}"
            collector = "collector_p" if quad in (1, 4) else "collector_n"
            length = routes[(core, collector)][4 * (0 if quad in (1, 2) else 1) + k]
            inductor(f"c{tag}", fields[1], f"{fields[1]}_route_{tag}", length)
            fields[1] = f"{fields[1]}_route_{tag}"
        out.append(" ".join(fields))
    if not extra:
        raise RouteError("the netlist holds no unit of the input pairs or quads")
    text = "\n".join(out)
    marker = "**.ends" if "**.ends" in text else ".ends"
    return text.replace(marker, "\n".join(extra) + "\n" + marker, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="layout log with the route lengths")
    parser.add_argument("netlist", help="the interpolator's schematic netlist")
    parser.add_argument("output", help="netlist with the route inductors")
    parser.add_argument("--ph-per-um", type=float, default=1.0)
    parser.add_argument("--group", choices=sorted(GROUPS), default="all", help="routes that get their inductance")
    args = parser.parse_args(argv)
    try:
        routes = read_routes(Path(args.log).read_text())
        text = with_inductance(Path(args.netlist).read_text(), routes, args.ph_per_um, args.group)
    except (OSError, RouteError) as error:
        print(f"route_inductance: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    count = text.count("\nlroute_")
    print(f"route_inductance: wrote {count} route inductors, {args.group} at {args.ph_per_um:g} pH/um, to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
