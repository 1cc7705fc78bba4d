"""Undrawn leaves as one file of subcircuits, for the drawn core's own sign-off."""

import argparse
import sys
from pathlib import Path

import seed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", help="xschem netlists of the leaves")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    text = []
    for path in args.netlists:
        if not Path(path).is_file():
            print(f"fixture: {path} is missing", file=sys.stderr)
            return 1
        text.append(seed.cell_netlist(path))
    Path(args.output).write_text("* Undrawn leaves, written by scripts/fixture.py\n" + "\n".join(text) + "\n")
    print(f"fixture: wrote {len(text)} leaves to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
