"""Noise contributions of the chain by group."""

import argparse
import re
import sys
from pathlib import Path

import rfmeas

# Groups in order of matching, by the instance path below the testbench's xdut.
# The quad that sits at code 0 is the idle one, and {idle}/{active} name it.
GROUPS = [
    ("idle quad", r"xcore\.x[qr]{idle}[1-4]\["),
    ("active quad", r"xcore\.x[qr]{active}[1-4]\["),
    ("input pairs", r"xcore\.x(q[iq]in|r[iq]deg)"),
    ("loads", r"xcore\.xrl"),
    ("passives", r"x(balun|hybrid)\."),
    ("bleed", r"xbleed_[iq]\.|xcore\.xrb[iq][pn]\.|xbias\.xmb[sd][\.\[]"),
    ("bias and DAC", r"x(bias|dac_[iq]|pd_[iq])\.|xcore\.x[qr][iq](tail|ref)"),
    ("testbench", r"^[^.]*$"),
]
REST = "rest"
CLOSURE = 0.01


class ContributionError(ValueError):
    """Raised when a noise listing is missing, garbled or does not add up."""


def read_listing(path):
    """Values of an ngspice 'print all' listing of a one-point noise analysis."""
    path = Path(path)
    if not path.is_file():
        raise ContributionError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition(" = ")
        if not separator:
            raise ContributionError(f"{path}:{number}: no 'name = value'")
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise ContributionError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise ContributionError(f"{path} has no {name}")
    return values


def device_totals(values):
    """Output noise of each device (V/rtHz), leaving out the parts that ngspice also lists."""
    entries = {}
    for name, value in values.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        instance, _, leaf = name[len("onoise_"):].rpartition(".")
        if not leaf:
            raise ContributionError(f"{name} names no generator")
        entries.setdefault(instance, {})[leaf] = value
    totals = {}
    for instance, leaves in entries.items():
        for leaf, value in leaves.items():
            if not any(leaf.startswith(other + "_") for other in leaves if other != leaf):
                totals[f"{instance}.{leaf}" if instance else leaf] = value
    if not totals:
        raise ContributionError("the listing holds no noise generator")
    return totals


def part_powers(values, totals):
    """Output noise power of each listed part of each device total, keyed by the total."""
    parts = {}
    for device in totals:
        prefix = "onoise_" + device + "_"
        parts[device] = {name[len(prefix):]: value ** 2 for name, value in values.items()
                         if name.startswith(prefix)}
    return parts


def group_of(device, idle="q"):
    active = "i" if idle == "q" else "q"
    path = device.split(".", 1)[1] if "." in device else device
    for group, pattern in GROUPS:
        if re.search(pattern.format(idle=idle, active=active), path):
            return group
    return REST


def contributions(values, idle="q"):
    """Noise figure and each group's share of the added output noise power."""
    totals = device_totals(values)
    output = values["onoise_spectrum"]
    if output <= 0:
        raise ContributionError("output noise is not positive")
    power = {group: 0.0 for group, _ in GROUPS}
    power[REST] = 0.0
    for device, value in totals.items():
        power[group_of(device, idle)] += value ** 2
    total = sum(power.values())

    # Check the listing against ngspice's own total, so a missed or doubled generator shows
    if abs(total / output ** 2 - 1.0) > CLOSURE:
        raise ContributionError(
            f"device totals add to {total ** 0.5:.4g} V/rtHz, ngspice gives {output:.4g}")
    source = 4.0 * rfmeas.BOLTZMANN * rfmeas.T0_KELVIN * 50.0
    ratio = values["inoise_spectrum"] ** 2 / source
    shares = {group: value / total for group, value in power.items()}
    without = {group: float(rfmeas.noise_figure_db(
        values["inoise_spectrum"] * max(1.0 - share, 1e-12) ** 0.5)) for group, share in shares.items()}
    ranked = sorted(totals.items(), key=lambda item: -item[1])

    # Split the quads' HBT noise into its mechanisms (base resistances, shot noise, emitter)
    mechanisms = {}
    for device, parts in part_powers(values, totals).items():
        group = group_of(device, idle)
        if group.endswith("quad") and device.startswith("q."):
            for part, value in parts.items():
                key = (group, part)
                mechanisms[key] = mechanisms.get(key, 0.0) + value / total
    return {
        "nf_db": float(rfmeas.noise_figure_db(values["inoise_spectrum"])),
        "added_kt0": float(ratio),
        "shares": shares,
        "nf_without_db": without,
        "largest": [(device, value ** 2 / total) for device, value in ranked[:12]],
        "mechanisms": {key: share for key, share in mechanisms.items() if share >= 0.001},
    }


def report(result):
    lines = [f"noise figure {result['nf_db']:.2f} dB", "",
             f"{'group':<14} {'share':>7} {'NF without':>11}"]
    for group, share in result["shares"].items():
        lines.append(f"{group:<14} {share * 100:6.1f}% {result['nf_without_db'][group]:8.2f} dB")
    lines += ["", "quad HBT noise by mechanism"]
    for (group, part), share in sorted(result["mechanisms"].items(), key=lambda item: -item[1]):
        lines.append(f"  {share * 100:5.1f}%  {group} {part}")
    lines += ["", "largest devices"]
    for device, share in result["largest"]:
        lines.append(f"  {share * 100:5.1f}%  {device}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", help="'print all' output of the noise_contrib testbench")
    parser.add_argument("--idle", choices=("i", "q"), default="q", help="VGA at code 0 (q in state 0)")
    args = parser.parse_args(argv)
    print(f"noise_contrib: reading {args.listing}")
    try:
        result = contributions(read_listing(args.listing), args.idle)
    except (ContributionError, rfmeas.MeasurementError) as error:
        print(f"noise_contrib: failed: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
