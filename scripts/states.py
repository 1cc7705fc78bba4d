"""Table of the 16 nominal states at 60 GHz from a sparam run."""

import argparse
import sys
from pathlib import Path

import numpy as np

import post
import rfmeas


def state_rows(folder):
    """(state, code I, code Q, gain dB, phase error deg) at 60 GHz, with the mean phase error removed."""
    frequency, data = post._sweeps(folder, "sparam_{k}.txt", post.STATES, ("s_2_1",))
    centre = post._at(frequency, data["s_2_1"], post.CENTRE_HZ)
    errors = rfmeas.phase_errors_deg(centre)[:, 0]
    errors = errors - errors.mean()
    gains = rfmeas.gains_db(centre)[:, 0]
    return [(k, code[0], code[1], float(gains[k]), float(errors[k]))
            for k, code in enumerate(rfmeas.NOMINAL_CODES)]


def markdown(rows):
    lines = ["| State | Phase (deg) | Code I | Code Q | Gain (dB) | Phase error (deg) |",
             "|---:|---:|---:|---:|---:|---:|"]
    for k, code_i, code_q, gain, error in rows:
        lines.append(f"| {k} | {k * 22.5:.1f} | {code_i} | {code_q} | {gain:.2f} | {error:+.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder of a sparam run")
    args = parser.parse_args(argv)
    try:
        rows = state_rows(Path(args.folder))
    except (post.DataError, rfmeas.MeasurementError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
