"""Operating-point seeds for the testbenches, at every corner.

Newton started from zero, or from another corner's solution, drives the HBT
thermal network to NaN at the hot and slow corners, and ngspice then falls
back to gmin stepping, which takes about 15 s an operating point on the
extracted core. The testbenches start Newton from the solution of the same
state at the same corner instead. Each corner's values sit in an .if block
that the parameters seed_corner and seed_state select, and seed_corner.ctl
sets seed_corner from the run's supply and temperature. Values are fixed
numbers, so that a node that a netlist lacks (an extracted node in a run of
the schematic core, or the other way round) only draws a warning. The seeds
guide the first iterations only and do not change the solution.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import netlist

CELLS = ("balun", "hybrid", "interpolator", "predistortion", "dac", "bias")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TYPICAL = "typical"
STATES = 16
CODES = 15
TOLERANCE_V = 1e-3

# Kit resistors, whose terminals leave no diagonal element in the matrix: KLU
# refuses a .nodeset on a node that touches nothing else
RESISTORS = {"rsil", "rppd", "rhigh"}


class SeedError(RuntimeError):
    """Raised when the seed cannot be made."""


def read_corners(path):
    """Corners of the limits file, the typical one first."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SeedError(f"{path}: {error}") from None
    corners = table.get("corner", [])
    for corner in corners:
        if not {"name", "process", "vdd", "temp"} <= set(corner):
            raise SeedError(f"{path}: a corner lacks its name, process, vdd or temp")
    typical = [corner for corner in corners if corner["name"] == TYPICAL]
    if not typical:
        raise SeedError(f"{path} has no corner named {TYPICAL}")
    return typical + [corner for corner in corners if corner["name"] != TYPICAL]


def libraries(kit, corner):
    """The kit's model sections of a corner, as the sign-off loads them."""
    process = corner["process"]
    sections = {"MOSlv": f"mos_{process}", "MOShv": f"mos_{process}", "RES": f"res_{corner.get('res', 'typ')}",
                "CAP": f"cap_{corner.get('cap', 'typ')}", "HBT": f"hbt_{corner.get('hbt', 'typ')}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    folder = Path(kit) / "libs.tech" / "ngspice" / "models"
    return [f".lib {folder / f'corner{name}.lib'} {section}" for name, section in sections.items()]


def cell_netlist(path):
    """An xschem leaf netlist with its .subckt and .ends lines restored."""
    text = Path(path).read_text()
    text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    return re.sub(r"^\.end\s*$", "", text, flags=re.M)


def header(root, kit, corner, kind, title):
    lines = [title] + libraries(kit, corner)
    lines += [".option method=gear reltol=1e-4", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".include {root / 'build' / 'benches' / f'seed_cells_{kind}.spice'}"]
    lines += [f".include {root / 'spice' / 'inductor.spice'}", f".include {root / 'spice' / f'wires_{kind}.spice'}"]
    return lines


def loop(count, body, start):
    """Control lines that solve and dump every state, each from the start seed where there is one."""
    lines = [".control", "let k = 0", f"while k < {count}"]
    if start:
        lines += ["alterparam seed_state = $&k", "reset"]
    lines += body + ["op", 'set state = "$&k"', "print all > op_{$state}.txt", "let k = k + 1", "end", ".endc", ".end"]
    return lines


def chain_deck(root, kit, corner, kind, start):
    lines = header(root, kit, corner, kind, f"Operating-point seed of the chain, {corner['name']}, {kind} core")
    lines += [f".include {root / 'benches' / 'fixture.spice'}", f".include {root / 'benches' / 'codes_dc.spice'}"]
    lines += ["vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u", "rsource rf_in 0 50", "rload out_p out_n 100"]
    if start:
        lines += [f".include {start}"]
    return "\n".join(lines + loop(STATES, [f".include {root / 'benches' / 'state.ctl'}"], start)) + "\n"


def block_deck(root, kit, corner, kind, start):
    lines = header(root, kit, corner, kind, f"Operating-point seed of the block, {corner['name']}, {kind} core")
    lines += [f".include {root / 'benches' / name}" for name in ("code_drivers.spice", "codes_dc.spice", "block.spice")]
    lines += ["vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u", "rport i_p i_n 100", "rload out_p out_n 100"]
    if start:
        lines += [f".include {start}"]
    body = ["let code_i = k - 7", "let code_q = 0", f".include {root / 'benches' / 'code.ctl'}"]
    return "\n".join(lines + loop(CODES, body, start)) + "\n"


def expand(text, root, depth=0):
    """A deck with its .include files written out ($ROOT is the project folder)."""
    if depth > 8:
        raise SeedError("the .include files nest too deep")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("\"'").replace("$ROOT", str(root)))
            if not path.is_file():
                raise SeedError(f"{path} is missing")
            lines.append(expand(path.read_text(), root, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def resistor_only(deck, root):
    """Nodes of a deck that touch nothing but kit resistors."""
    try:
        found = netlist.net_devices(expand(deck, root))
    except netlist.NetlistError as error:
        raise SeedError(str(error)) from None
    return {node for node, models in found.items() if models <= RESISTORS}


def solve(folder, root, deck, count):
    """Operating points of one seed deck, as node voltages."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "seed.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "seed.sp"], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "ROOT": str(root), "SPICE_USERINIT_DIR": str(folder)}, timeout=1800)
    (folder / "seed.log").write_text(run.stdout + run.stderr)
    dumps = [folder / f"op_{k}.txt" for k in range(count)]
    if run.returncode != 0 or not all(dump.is_file() for dump in dumps) \
            or "solution failed" in run.stdout + run.stderr:
        raise SeedError(f"the operating points of {folder.name} failed\n" + run.stdout[-2000:] + run.stderr[-2000:])
    return [node_voltages(dump.read_text()) for dump in dumps]


def node_voltages(operating_point):
    """Node voltages of a 'print all' dump, without the branch currents."""
    try:
        values = netlist.read_operating_point(operating_point)
    except netlist.NetlistError as error:
        raise SeedError(str(error)) from None
    return {name: value for name, value in values.items() if "#" not in name}


def start_lines(states):
    """.nodeset lines of one corner's states, for a seed deck that starts from them."""
    return nodeset_blocks({0: states})


def nodeset_blocks(solutions):
    """.nodeset lines in .if blocks, from {corner index: [state solutions]}.

    A node that holds within TOLERANCE_V over the states of a corner goes into
    that corner's block, the rest into a block of each state. A node that some
    solutions lack (one core's own nodes) keeps the values of those that hold it.
    """
    lines = []
    for corner, states in sorted(solutions.items()):
        if not states:
            raise SeedError(f"corner {corner} has no operating points")
        names = sorted(set().union(*states))
        steady, varying = [], []
        for name in names:
            values = [state[name] for state in states if name in state]
            (steady if max(values) - min(values) < TOLERANCE_V else varying).append(name)
        lines.append(f".if (seed_corner == {corner})")
        lines += [f".nodeset v({name})={first(states, name):.6g}" for name in steady]
        lines.append(".endif")
        for index, state in enumerate(states):
            lines.append(f".if (seed_corner == {corner} && seed_state == {index})")
            lines += [f".nodeset v({name})={state[name]:.6g}" for name in varying if name in state]
            lines.append(".endif")
    return lines


def first(states, name):
    return next(state[name] for state in states if name in state)


def merge(*kinds):
    """One list of state solutions from the same states solved on each core."""
    if len({len(states) for states in kinds}) != 1:
        raise SeedError("the cores were solved for different numbers of states")
    return [{name: value for states in reversed(kinds) for name, value in states[index].items()}
            for index in range(len(kinds[0]))]


def corner_control(corners):
    """Control lines that set seed_corner from the run's supply and temperature, typical (0) otherwise."""
    lines = ["* Corner of the run for its operating-point seed, written by scripts/seed.py",
             "let seed_corner = 0", "let seed_vdd = @vsupply[dc]", "let seed_temp = $temp"]
    for index, corner in enumerate(corners):
        if index == 0:
            continue
        lines += [f"if abs(seed_vdd - {corner['vdd']}) lt 1e-6",
                  f"  if abs(seed_temp - ({corner['temp']})) lt 1e-6",
                  f"    let seed_corner = {index}", "  end", "end"]
    lines += ['set seed_corner_index = "$&seed_corner"', "alterparam seed_corner = $seed_corner_index"]
    return "\n".join(lines) + "\n"


def extracted_cell(path):
    """The extracted interpolator's subcircuit, with nothing else of its file."""
    text = Path(path).read_text()
    found = re.search(r"^\.subckt interpolator\b.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not found:
        raise SeedError(f"{path} holds no interpolator subcircuit")
    return found.group(0) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--limits", required=True, help="limits file with the corners")
    parser.add_argument("--extracted", required=True, help="extracted interpolator netlist")
    parser.add_argument("--output", required=True, help="nodeset file for decks with the rubiqa fixture")
    parser.add_argument("--block-output", required=True, help="nodeset file of the block testbench")
    parser.add_argument("--corner-control", required=True, help="control lines that pick the corner")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    root = Path(args.root).resolve()
    kit_root = os.environ.get("PDK_ROOT")
    if not kit_root:
        print("seed: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(kit_root) / "ihp-sg13g2"

    try:
        corners = read_corners(args.limits)

        # Leaf netlists as subcircuits, once with the schematic core and once with the extracted one
        bench_folder = root / "build" / "benches"
        bench_folder.mkdir(parents=True, exist_ok=True)
        cells = {}
        for cell in CELLS:
            path = root / "build" / "netlist" / f"{cell}.spice"
            if not path.is_file():
                raise SeedError(f"{path} is missing")
            cells[cell] = cell_netlist(path)
        (bench_folder / "seed_cells_schematic.spice").write_text("\n".join(cells.values()))
        cells["interpolator"] = extracted_cell(args.extracted)
        (bench_folder / "seed_cells_extracted.spice").write_text("\n".join(cells.values()))

        # The fixture's own seed is emptied while the seeds are solved
        header_line = "* Operating-point seeds, written by scripts/seed.py\n.param seed_state=0 seed_corner=0\n"
        for path in (args.output, args.block_output):
            Path(path).write_text(header_line)

        kinds = ("extracted", "schematic")
        decks = {"chain": (chain_deck, STATES), "block": (block_deck, CODES)}
        solutions = {}
        with tempfile.TemporaryDirectory() as scratch, \
                concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            scratch = Path(scratch)
            init = [f"osdi {kit / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in OSDI]
            spiceinit = "set num_threads=1\nset ng_nomodcheck\n" + "\n".join(init) + "\n"

            def run(kind, deck, index, start):
                make, count = decks[deck]
                folder = scratch / f"{deck}_{kind}_{corners[index]['name']}"
                folder.mkdir(parents=True)
                (folder / ".spiceinit").write_text(spiceinit)
                deck_text = make(root, kit, corners[index], kind, start)
                states = solve(folder, root, deck_text, count)
                skip = resistor_only(deck_text, root)
                return [{name: value for name, value in state.items() if name not in skip} for state in states]

            # Typical from zero, then every other corner from the typical solution
            print(f"seed: solving the typical operating points of the chain and the block, on both cores")
            jobs = {(kind, deck): pool.submit(run, kind, deck, 0, None) for kind in kinds for deck in decks}
            for key, job in jobs.items():
                solutions[key] = {0: job.result()}
            print(f"seed: solving them at {', '.join(corner['name'] for corner in corners[1:])}")
            jobs = {}
            for (kind, deck), found in solutions.items():
                start = scratch / f"start_{deck}_{kind}.spice"
                start.write_text(".param seed_state=0 seed_corner=0\n" + "\n".join(start_lines(found[0])) + "\n")
                for index in range(1, len(corners)):
                    jobs[(kind, deck, index)] = pool.submit(run, kind, deck, index, start)
            for (kind, deck, index), job in jobs.items():
                solutions[(kind, deck)][index] = job.result()
    except (SeedError, OSError, subprocess.TimeoutExpired) as error:
        for path in (args.output, args.block_output):
            Path(path).unlink(missing_ok=True)
        print(f"seed: {error}", file=sys.stderr)
        return 1

    # Both cores' nodes in one file, the extracted core's values where the two share a node
    for deck, path in (("chain", args.output), ("block", args.block_output)):
        merged = {index: merge(solutions[("extracted", deck)][index], solutions[("schematic", deck)][index])
                  for index in range(len(corners))}
        lines = nodeset_blocks(merged)
        Path(path).write_text(header_line + "\n".join(lines) + "\n")
        print(f"seed: wrote {sum(line.startswith('.nodeset') for line in lines)} nodeset lines to {path}")
    Path(args.corner_control).write_text(corner_control(corners))
    print(f"seed: wrote {args.corner_control}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
