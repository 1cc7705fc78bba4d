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
    lines += [f".include {root / 'spice' / 'inductor.spice'}", f".include {root / 'spice' / 'wires_schematic.spice'}"]
    lines += [f".include {root / 'benches' / 'fixture.spice'}", f".include {root / 'benches' / 'codes_dc.spice'}"]
    lines += ["vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u", "rsource rf_in 0 50", "rload out_p out_n 100"]
    lines += [".control", "let k = 0", "while k < 16", f".include {root / 'benches' / 'state.ctl'}", "op",
              'set state = "$&k"', "print all > seed_op_{$state}.txt", "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def block_deck(root, kit):
    lines = ["Operating-point seed of the block testbench, typical corner"]
    lines += [f".lib {Path(kit) / 'libs.tech' / 'ngspice' / 'models' / name} {section}" for name, section in LIBRARIES]
    lines += [".option method=gear reltol=1e-4", ".temp 25", ".param vdd=3.3"]
    lines += [f".include {root / 'build' / 'benches' / 'seed_cells.spice'}"]
    lines += [f".include {root / 'benches' / name}" for name in ("code_drivers.spice", "codes_dc.spice", "block.spice")]
    lines += ["vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u", "rport i_p i_n 100", "rload out_p out_n 100"]
    lines += [".control", "let k = 0", "while k < 15", "let code_i = k - 7", "let code_q = 0",
              f".include {root / 'benches' / 'code.ctl'}", "op",
              'set state = "$&k"', "print all > block_op_{$state}.txt", "let k = k + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def solve(folder, kit, root, deck, name, prefix, count):
    """Operating points of one seed deck, as node voltages."""
    Path(folder, name).write_text(deck)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "ROOT": str(root)}, timeout=600)
    dumps = [Path(folder, f"{prefix}_{k}.txt") for k in range(count)]
    if run.returncode != 0 or not all(dump.is_file() for dump in dumps) \
            or "solution failed" in run.stdout + run.stderr:
        raise SeedError(f"the typical operating point of {name} failed\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return [node_voltages(dump.read_text()) for dump in dumps]


def node_voltages(operating_point):
    """Node voltages of a 'print all' dump, without the branch currents."""
    try:
        values = netlist.read_operating_point(operating_point)
    except netlist.NetlistError as error:
        raise SeedError(str(error)) from None
    return {name: value for name, value in values.items() if "#" not in name}


def inside_core(name, core):
    """A node inside the core's devices or on a unit's emitter, which its extracted layout names otherwise."""
    if not name.startswith(core):
        return False
    rest = name[len(core):]
    return "." in rest or "[" in rest


def nodeset_lines(states, core="xdut.xcore."):
    """.nodeset lines for every node, chosen by seed_state where the states differ.

    Nodes inside the core take the first state's value alone, since ngspice
    refuses a parameter expression on a node that does not exist, and the
    extracted core names them otherwise.
    """
    names = sorted(states[0])
    if any(sorted(state) != names for state in states):
        raise SeedError("the states' operating points hold different nodes")
    lines = []
    for name in names:
        values = [state[name] for state in states]
        if max(values) - min(values) < 1e-3 or inside_core(name, core):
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

    # Solve the typical operating points from gmin stepping, once, with the
    # fixture's own seed emptied: the 16 states of the chain, then the 15 I
    # codes of the block testbench
    header = "* Operating-point seed from the typical corner, written by scripts/seed.py\n"
    Path(args.output).write_text(header)
    with tempfile.TemporaryDirectory() as folder:
        init = [f"osdi {kit / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n")
        try:
            print("seed: solving the typical operating point of every state")
            states = solve(folder, kit, root, seed_deck(root, kit), "seed.sp", "seed_op", 16)
            print("seed: solving the typical operating point of every I code of the block")
            codes = solve(folder, kit, root, block_deck(root, kit), "block.sp", "block_op", 15)
            lines = nodeset_lines(states)
            block = nodeset_lines(codes, core="xcore.")
        except SeedError as error:
            print(f"seed: {error}", file=sys.stderr)
            return 1

    Path(args.output).write_text(header + ".param seed_state=0\n" + "\n".join(lines) + "\n")
    Path(args.block_output).write_text(header + ".param seed_state=0\n" + "\n".join(block) + "\n")
    print(f"seed: wrote {len(lines)} nodes to {args.output} and {len(block)} to {args.block_output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
