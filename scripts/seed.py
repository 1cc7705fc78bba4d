"""Operating-point seed for the testbenches, from the typical corner.

An operating point from zero can drive the HBT thermal network to NaN at the
hot corners with mismatch, and ngspice then falls back to a transient operating
point that stalls at zero collector current. The testbenches start Newton from
the typical solution of the same state instead, with .nodeset lines that the
parameter seed_state selects. They guide the first iterations only and do not
change the solution.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import netlist

CELLS = ("balun", "hybrid", "interpolator", "predistortion", "dac", "bias")
LIBRARIES = (
    ("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"),
)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SeedError(RuntimeError):
    """Raised when the seed cannot be made."""


def cell_netlist(path):
    """An xschem leaf netlist with its .subckt and .ends lines restored."""
    text = Path(path).read_text()
    text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    return re.sub(r"^\.end\s*$", "", text, flags=re.M)


def seed_deck(root, kit):
    models = Path(kit) / "libs.tech" / "ngspice" / "models"
    lines = ["Operating-point seed, typical corner"]
    lines += [f".lib {models / name} {section}" for name, section in LIBRARIES]
    lines += [".option method=gear reltol=1e-4", ".temp 25", ".param vdd=3.3"]
    lines += [f".include {root / 'build' / 'benches' / 'seed_cells.spice'}"]
    lines += [f".include {root / 'spice' / 'inductor.spice'}"]
    lines += [f".include {root / 'spice' / 'wires_schematic.spice'}"]
    lines += [f".include {root / 'benches' / 'fixture.spice'}", f".include {root / 'benches' / 'codes_dc.spice'}"]
    lines += ["vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u", "rsource rf_in 0 50", "rload out_p out_n 100"]
    lines += [".control", "let k = 0", "while k < 16", f".include {root / 'benches' / 'state.ctl'}", "op",
              'set state = "$&k"', "print all > seed_op_{$state}.txt", "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_voltages(operating_point):
    """Node voltages of a 'print all' dump, without the branch currents."""
    try:
        values = netlist.read_operating_point(operating_point)
    except netlist.NetlistError as error:
        raise SeedError(str(error)) from None
    return {name: value for name, value in values.items() if "#" not in name}


def inside_core(name):
    """A node of the core's devices or unit emitters, which its extracted layout names otherwise."""
    if not name.startswith("xdut.xcore."):
        return False
    rest = name[len("xdut.xcore."):]
    return "." in rest or "[" in rest


def nodeset_lines(states):
    """.nodeset lines for every node, chosen by seed_state where the states differ."""
    names = sorted(states[0])
    if any(sorted(state) != names for state in states):
        raise SeedError("the states' operating points hold different nodes")
    lines = []
    for name in names:
        values = [state[name] for state in states]
        if max(values) - min(values) < 1e-3:
            lines.append(f".nodeset v({name})={values[0]:.6g}")
            continue
        expression = f"{values[-1]:.6g}"
        for index in range(len(values) - 2, -1, -1):
            expression = f"seed_state=={index} ? {values[index]:.6g} : ({expression})"
        lines.append(f".nodeset v({name})={{{expression}}}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--output", required=True, help="nodeset file for decks with the rubiqa fixture")
    parser.add_argument("--core-output", required=True,
                        help="nodeset file for the core's inner nodes, for decks with the core's schematic only")
    parser.add_argument("--block-output", required=True,
                        help="the same nodes seen from a block testbench, without the xdut level")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("seed: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(kit_root) / "ihp-sg13g2"

    # Restore the leaf netlists as subcircuits
    bench_folder = root / "build" / "benches"
    bench_folder.mkdir(parents=True, exist_ok=True)
    cells = []
    for cell in CELLS:
        path = root / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            print(f"seed: {path} is missing", file=sys.stderr)
            return 1
        cells.append(cell_netlist(path))
    (bench_folder / "seed_cells.spice").write_text("\n".join(cells))

    # Solve the typical operating point from gmin stepping, once, with the
    # fixture's own seed emptied
    header = "* Operating-point seed from the typical corner, written by scripts/seed.py\n"
    Path(args.output).write_text(header)
    with tempfile.TemporaryDirectory() as folder:
        init = [f"osdi {kit / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n")
        Path(folder, "seed.sp").write_text(seed_deck(root, kit))
        print("seed: solving the typical operating point of every state")
        run = subprocess.run(["ngspice", "-b", "seed.sp"], cwd=folder, capture_output=True, text=True,
                             env={**os.environ, "ROOT": str(root)}, timeout=600)
        dumps = [Path(folder, f"seed_op_{k}.txt") for k in range(16)]
        if run.returncode != 0 or not all(dump.is_file() for dump in dumps) \
                or "solution failed" in run.stdout + run.stderr:
            print("seed: the typical operating point failed\n" + run.stdout[-2000:] + run.stderr[-2000:],
                  file=sys.stderr)
            return 1
        try:
            states = [node_voltages(dump.read_text()) for dump in dumps]
            lines = nodeset_lines(states)
        except SeedError as error:
            print(f"seed: {error}", file=sys.stderr)
            return 1

    # The core's inner nodes go in a file of their own, since the extracted core has other names for them
    inner = [line for line in lines if inside_core(line[len(".nodeset v("):line.index(")")])]
    outer = [line for line in lines if line not in inner]
    Path(args.output).write_text(header + ".param seed_state=0\n" + "\n".join(outer) + "\n")
    Path(args.core_output).write_text(header + "\n".join(inner) + "\n")
    block = [f".nodeset v({name[5:]})={value:.6g}" for name, value in sorted(states[0].items())
             if name.startswith("xdut.")]
    Path(args.block_output).write_text(header + "\n".join(block) + "\n")
    print(f"seed: wrote {len(outer)} nodes to {args.output}, {len(inner)} to {args.core_output} "
          f"and {len(block)} to {args.block_output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
