"""Operating-point seeds for the testbenches, at every corner.

Newton started from zero, or from another corner's solution, drives the HBT
thermal network to NaN at the hot and slow corners, and ngspice then falls
back to gmin stepping, which takes about 15 s an operating point on the
extracted core. The testbenches start Newton from the solution of the same
state at the same corner instead. Each corner's values sit in an .if block
that the parameters seed_corner and seed_state select, and seed_corner.ctl
sets seed_corner from the run's supply and temperature. The model testbench's
gain-law codes (each code of one path with the other at 0) have seeds of
their own on the extracted core, in a file of their own, under seed_state
indices after the nominal states (law_index). The drift testbench runs the
typical corner at other temperatures within one run, so the chain is also
solved there, as extra corners after those of the limits file. Values are fixed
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
import time
import tomllib
from pathlib import Path

import netlist

CELLS = ("balun", "hybrid", "interpolator", "predistortion", "dac", "bias", "bleed")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TYPICAL = "typical"
STATES = 16
CODES = 15
LAW_PATHS = ("i", "q")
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


def extra_corners(corners, temperatures):
    """The typical corner at other temperatures, for testbenches that change the temperature in a run.

    seed_corner.ctl tells corners apart by supply and temperature, so an extra
    corner must not share both with another.
    """
    taken = {(corner["vdd"], corner["temp"]) for corner in corners}
    extra = []
    for temperature in temperatures:
        corner = {**corners[0], "name": f"{TYPICAL}_{temperature:g}c", "temp": temperature}
        if (corner["vdd"], corner["temp"]) in taken:
            raise SeedError(f"{corner['name']} has the supply and temperature of another corner")
        taken.add((corner["vdd"], corner["temp"]))
        extra.append(corner)
    return extra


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

    # A long port list goes on over commented continuation lines
    lines = text.split("\n")
    for index in range(1, len(lines)):
        if lines[index].startswith("*+") and lines[index - 1].startswith((".subckt", "+")):
            lines[index] = lines[index][1:]
    text = "\n".join(lines)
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


def chain_lines(root, kit, corner, kind, start, title):
    """The chain in the testbenches' fixture, with its source and load, and the start seed where there is one."""
    lines = header(root, kit, corner, kind, f"Operating-point seed of the {title}, {corner['name']}, {kind} core")
    lines += [f".include {root / 'benches' / 'fixture.spice'}", f".include {root / 'benches' / 'codes_dc.spice'}"]
    lines += ["vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u", "rsource rf_in 0 50", "rload out_p out_n 100"]
    if start:
        lines += [f".include {start}"]
    return lines


def chain_deck(root, kit, corner, kind, start):
    lines = chain_lines(root, kit, corner, kind, start, "chain")
    return "\n".join(lines + loop(STATES, [f".include {root / 'benches' / 'state.ctl'}"], start)) + "\n"


def block_deck(root, kit, corner, kind, start):
    lines = header(root, kit, corner, kind, f"Operating-point seed of the block, {corner['name']}, {kind} core")
    lines += [f".include {root / 'benches' / name}" for name in ("code_drivers.spice", "codes_dc.spice", "block.spice")]
    lines += ["vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u", "rport i_p i_n 100", "rload out_p out_n 100"]
    if start:
        lines += [f".include {start}"]
    body = ["let code_i = k - 7", "let code_q = 0", f".include {root / 'benches' / 'code.ctl'}"]
    return "\n".join(lines + loop(CODES, body, start)) + "\n"


def law_index(path, code):
    """seed_state of a gain-law code: the I codes -7..7 follow the nominal states, then the Q codes."""
    if path not in LAW_PATHS or not -(CODES // 2) <= code <= CODES // 2:
        raise SeedError(f"no law seed for path {path!r} code {code}")
    return STATES + LAW_PATHS.index(path) * CODES + code + CODES // 2


def law_deck(path):
    """A deck maker for the chain at every code of one path, the other path at code 0."""
    half = CODES // 2

    def make(root, kit, corner, kind, start):
        lines = chain_lines(root, kit, corner, kind, start, f"{path.upper()} gain law")
        other = "q" if path == "i" else "i"
        body = [f"let code_{path} = k - {half}", f"let code_{other} = 0", f".include {root / 'benches' / 'code.ctl'}"]
        return "\n".join(lines + loop(CODES, body, start)) + "\n"

    return make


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
        steady, varying = split(states, corner)
        lines.append(f".if (seed_corner == {corner})")
        lines += [f".nodeset v({name})={first(states, name):.6g}" for name in steady]
        lines.append(".endif")
        for index, state in enumerate(states):
            lines.append(f".if (seed_corner == {corner} && seed_state == {index})")
            lines += [f".nodeset v({name})={state[name]:.6g}" for name in varying if name in state]
            lines.append(".endif")
    return lines


def split(states, corner):
    """(steady, varying) node names of one corner's states."""
    if not states:
        raise SeedError(f"corner {corner} has no operating points")
    steady, varying = [], []
    for name in sorted(set().union(*states)):
        values = [state[name] for state in states if name in state]
        (steady if max(values) - min(values) < TOLERANCE_V else varying).append(name)
    return steady, varying


def law_blocks(chains, laws):
    """.nodeset lines of the gain-law codes.

    chains holds {corner index: [states]} of the chain, laws {path: {corner index: [codes -7..7]}}.
    Each code's block holds every node but those that the chain's file sets for the whole corner,
    so that no node is set twice.
    """
    lines = []
    for path in LAW_PATHS:
        for corner, states in sorted(laws[path].items()):
            if len(states) != CODES:
                raise SeedError(f"corner {corner} has {len(states)} {path.upper()} gain-law operating points, not {CODES}")
            steady = set(split(chains.get(corner, []), corner)[0])
            for offset, state in enumerate(states):
                lines.append(f".if (seed_corner == {corner} && seed_state == {law_index(path, offset - CODES // 2)})")
                lines += [f".nodeset v({name})={value:.6g}" for name, value in sorted(state.items()) if name not in steady]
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


def cost(corner, kind, deck):
    """A rank of how long a seed run takes: the extracted core, slow and hot corners and the chain are slower."""
    return (kind == "extracted", corner.get("process") == "ss", corner.get("temp", 25) > 50, deck != "block")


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
    parser.add_argument("--law-output", required=True, help="nodeset file of the model testbench's gain-law codes")
    parser.add_argument("--corner-control", required=True, help="control lines that pick the corner")
    parser.add_argument("--typical-temperatures", type=float, nargs="*", default=[],
                        help="other temperatures at which the typical corner's chain is solved")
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
        limit_count = len(corners)
        corners += extra_corners(corners, args.typical_temperatures)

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
        for path in (args.output, args.block_output, args.law_output):
            Path(path).write_text(header_line)

        # The gain law is run on the extracted core alone, by the model testbench
        decks = {"chain": (chain_deck, STATES), "block": (block_deck, CODES)}
        decks.update({f"law_{path}": (law_deck(path), CODES) for path in LAW_PATHS})
        kinds = {deck: ("extracted",) if deck.startswith("law_") else ("extracted", "schematic") for deck in decks}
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
                began = time.monotonic()
                states = solve(folder, root, deck_text, count)
                print(f"seed: {deck}, {kind} core, {corners[index]['name']}: {count} operating points "
                      f"in {time.monotonic() - began:.0f} s", flush=True)
                skip = resistor_only(deck_text, root)
                return [{name: value for name, value in state.items() if name not in skip} for state in states]

            # Typical from zero, then every other corner from the typical solution, as soon as it is there;
            # the slowest runs first (extracted core, slow and hot corners), so that none is left to run alone
            print(f"seed: solving the typical operating points of the chain, the block and the gain law, "
                  f"then at {', '.join(corner['name'] for corner in corners[1:])}")
            ready = [(kind, deck, 0, None) for deck in decks for kind in kinds[deck]]
            running = {}
            while ready or running:
                ready.sort(key=lambda job: cost(corners[job[2]], job[0], job[1]), reverse=True)
                while ready and len(running) < max(1, args.jobs):
                    job = ready.pop(0)
                    running[pool.submit(run, *job)] = job
                done, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
                for future in done:
                    kind, deck, index, _ = running.pop(future)
                    solutions.setdefault((kind, deck), {})[index] = future.result()
                    if index == 0:
                        start = scratch / f"start_{deck}_{kind}.spice"
                        start.write_text(".param seed_state=0 seed_corner=0\n"
                                         + "\n".join(start_lines(solutions[(kind, deck)][0])) + "\n")
                        # The extra temperatures need the chain alone
                        last = len(corners) if deck == "chain" else limit_count
                        ready += [(kind, deck, corner, start) for corner in range(1, last)]
    except (SeedError, OSError, subprocess.TimeoutExpired) as error:
        for path in (args.output, args.block_output, args.law_output):
            Path(path).unlink(missing_ok=True)
        print(f"seed: {error}", file=sys.stderr)
        return 1

    # Both cores' nodes in one file, the extracted core's values where the two share a node
    merged = {}
    for deck, path in (("chain", args.output), ("block", args.block_output)):
        merged[deck] = {index: merge(solutions[("extracted", deck)][index], solutions[("schematic", deck)][index])
                        for index in sorted(solutions[("extracted", deck)])}
        lines = nodeset_blocks(merged[deck])
        Path(path).write_text(header_line + "\n".join(lines) + "\n")
        print(f"seed: wrote {sum(line.startswith('.nodeset') for line in lines)} nodeset lines to {path}")
    try:
        lines = law_blocks(merged["chain"], {path: solutions[("extracted", f"law_{path}")] for path in LAW_PATHS})
    except SeedError as error:
        print(f"seed: {error}", file=sys.stderr)
        return 1
    # The fixture's file sets the parameters; this one is included after it
    Path(args.law_output).write_text("* Operating-point seeds of the gain-law codes, written by scripts/seed.py\n"
                                     + "\n".join(lines) + "\n")
    print(f"seed: wrote {sum(line.startswith('.nodeset') for line in lines)} nodeset lines to {args.law_output}")
    Path(args.corner_control).write_text(corner_control(corners))
    print(f"seed: wrote {args.corner_control}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
