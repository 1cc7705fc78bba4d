"""Code table commands."""

import argparse
import sys

from table import search
from table import touchstone
from table import sweep


def run_search(args):
    print(f"table: reading {args.constellation}")
    constellation = search.read_constellation(args.constellation, complete=not args.partial)
    print(f"table: searching {len(constellation.s21)} codes, rms gain error at most {args.window:g} dB")
    table = search.search(constellation, args.window)
    search.write_table(table, args.output)
    print(f"table: {args.output}, rms phase error {table.phase_rms_deg:.3f} deg, "
          f"rms gain error {table.gain_rms_db:.3f} dB ({table.nodes} partial tables)")
    try:
        nominal = search.nominal(constellation, search.NOMINAL_CODES, args.window)
        print(f"table: nominal codes give {nominal.phase_rms_deg:.3f} deg and {nominal.gain_rms_db:.3f} dB")
    except search.ConstellationError as error:
        print(f"table: no nominal figures, {error}")
    return 0


def run_map(args):
    return sweep.main(args)


def run_touchstone(args):
    written = touchstone.write_states(args.folder, args.output, args.note)
    for path in written:
        print(f"touchstone: {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m table", description="Code table of the phase shifter")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("search", help="least-rms-phase table of one constellation")
    command.add_argument("constellation", help="CSV with code_i, code_q, s21_real, s21_imag")
    command.add_argument("--output", required=True, help="table CSV to write")
    command.add_argument("--window", type=float, default=search.GAIN_WINDOW_DB, help="largest rms gain error (dB)")
    command.add_argument("--partial", action="store_true", help="accept a constellation without every code")
    command.set_defaults(run=run_search)

    command = commands.add_parser("map", help="figures of one table over frequency and temperature")
    sweep.add_arguments(command)
    command.set_defaults(run=run_map)

    command = commands.add_parser("touchstone", help="one .s2p file per state from a sparam run")
    command.add_argument("folder", help="run folder of a sparam run (sparam_K.txt)")
    command.add_argument("--output", required=True, help="folder for the .s2p files")
    command.add_argument("--note", action="append", default=[], help="comment line for every file")
    command.set_defaults(run=run_touchstone)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (search.ConstellationError, touchstone.TouchstoneError, sweep.SweepError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
