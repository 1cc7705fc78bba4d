"""Area estimate of the whole IP, around the drawn core.

Only the interpolator is drawn. The other blocks are estimated from their
netlists:
- each inductor as a one-turn octagon of 5 um metal whose inductance the
  modified Wheeler expression gives (Mohan et al., "Simple accurate
  expressions for planar spiral inductances", IEEE JSSC 1999, section II),
  with a 15 um clearance all round;
- each MIM capacitor and poly resistor as its plate or body with a 2 um
  margin;
- each npn13G2 unit at the drawn core's own area per unit, which holds its
  emitter resistor and its share of the wiring;
- each MOS transistor as its gate area times 4, for its diffusion, contacts
  and wiring.
The front end's sum is raised by 20 % for the wiring between its parts.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import netlist

MU0 = 4e-7 * math.pi
OCTAGON_K1 = 2.25
OCTAGON_K2 = 3.55
TRACE_UM = 5.0
CLEARANCE_UM = 15.0
MARGIN_UM = 2.0
MOS_FACTOR = 4.0
WIRING = 1.2
FRONT_END = ("balun", "hybrid")
BIAS_BLOCKS = ("predistortion", "dac", "bias", "bleed")
INSTANCES = {"balun": 1, "hybrid": 1, "predistortion": 2, "dac": 2, "bias": 1, "bleed": 2}


class AreaError(ValueError):
    """Raised when a netlist cannot be read for the estimate."""


def octagon_inductance(outer_um, trace_um=TRACE_UM):
    """Inductance (H) of a one-turn octagon by the modified Wheeler expression."""
    inner_um = outer_um - 2.0 * trace_um
    if inner_um <= 0:
        raise AreaError(f"an octagon of {outer_um:g} um has no inner opening")
    average = (outer_um + inner_um) / 2.0 * 1e-6
    fill = (outer_um - inner_um) / (outer_um + inner_um)
    return OCTAGON_K1 * MU0 * average / (1.0 + OCTAGON_K2 * fill)


def octagon_diameter(inductance, trace_um=TRACE_UM):
    """Outer diameter (um) of the one-turn octagon of the given inductance, by bisection."""
    if not inductance > 0:
        raise AreaError(f"inductance {inductance!r} is not positive")
    low, high = 2.0 * trace_um + 1e-3, 1e4
    if octagon_inductance(high, trace_um) < inductance:
        raise AreaError(f"{inductance:g} H needs more than one turn")
    for _ in range(200):
        middle = (low + high) / 2.0
        if octagon_inductance(middle, trace_um) < inductance:
            low = middle
        else:
            high = middle
    return high


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def parameters(tokens):
    found = {}
    for token in tokens:
        if "=" in token:
            name, _, text = token.partition("=")
            found[name.lower()] = text
    return found


def block_area(path, unit_area_um2):
    """Estimated area (um2) of one leaf netlist, and its device counts."""
    if not Path(path).is_file():
        raise AreaError(f"{path} is missing")
    area, counts = 0.0, {}
    for line in netlist.logical_lines(Path(path).read_text()):
        tokens = line.split()
        if not tokens[0].startswith("x"):
            continue
        model = [token for token in tokens if "=" not in token][-1]
        given = parameters(tokens)
        multiplier = value(given.get("m", "1"))
        if model == "ind_q13":
            diameter = octagon_diameter(value(given["l"]))
            area += (diameter + 2 * CLEARANCE_UM) ** 2
        elif model in ("cap_cmim", "rppd", "rsil", "rhigh"):
            width, length = value(given["w"]) * 1e6, value(given["l"]) * 1e6
            area += multiplier * (width + 2 * MARGIN_UM) * (length + 2 * MARGIN_UM)
        elif model.startswith("npn13g2"):
            area += multiplier * value(given.get("nx", "1")) * unit_area_um2
        elif model.startswith("sg13_"):
            width, length = value(given["w"]) * 1e6, value(given["l"]) * 1e6
            area += multiplier * MOS_FACTOR * width * length
        else:
            raise AreaError(f"{path}: no area rule for {model}")
        counts[model] = counts.get(model, 0) + 1
    return area, counts


def estimate(folder, core_area_um2, core_units):
    """Areas (um2) of the front end, the bias blocks and the whole IP."""
    unit = core_area_um2 / core_units
    blocks = {name: block_area(Path(folder) / f"{name}.spice", unit)[0] * INSTANCES[name]
              for name in FRONT_END + BIAS_BLOCKS}
    front_end = WIRING * sum(blocks[name] for name in FRONT_END)
    bias = sum(blocks[name] for name in BIAS_BLOCKS)
    return {"blocks": blocks, "front_end": front_end, "bias": bias, "core": core_area_um2,
            "total": front_end + bias + core_area_um2}


def core_units(path):
    """npn13G2 units (Nx counted) of the drawn core's schematic."""
    if not Path(path).is_file():
        raise AreaError(f"{path} is missing")
    units = 0.0
    for line in netlist.logical_lines(Path(path).read_text()):
        tokens = line.split()
        if tokens[0].startswith("x") and [token for token in tokens if "=" not in token][-1].startswith("npn13g2"):
            given = parameters(tokens)
            units += value(given.get("m", "1")) * value(given.get("nx", "1"))
    if not units:
        raise AreaError(f"{path} holds no npn13G2")
    return units


def drawn_area(path):
    """The drawn core's area (um2) that the sign-off reports."""
    try:
        figures = json.loads(Path(path).read_text())["figures"]
        area = float(figures["interpolator.area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AreaError(f"{path} gives no interpolator.area_um2 ({error})") from None
    if not area > 0:
        raise AreaError(f"{path} gives an area of {area:g}")
    return area


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", default="build/netlist", help="folder of the leaf netlists")
    parser.add_argument("--report", required=True, help="report.json of the drawn core's sign-off run")
    args = parser.parse_args(argv)
    try:
        core_area = drawn_area(args.report)
        units = core_units(Path(args.netlists) / "interpolator.spice")
        result = estimate(args.netlists, core_area, units)
    except (AreaError, netlist.NetlistError, KeyError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name, area in result["blocks"].items():
        print(f"area: {name:14s} {area:10.0f} um2 ({INSTANCES[name]} instance(s))")
    print(f"area: front end {result['front_end']:10.0f} um2 with wiring")
    print(f"area: bias      {result['bias']:10.0f} um2")
    print(f"area: core      {result['core']:10.0f} um2 drawn")
    print(f"area: total     {result['total']:10.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
