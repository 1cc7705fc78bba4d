"""Code pins of the nominal states."""

import argparse
import sys

from rfmeas import NOMINAL_CODES

PINS = ("i_sign", "i_mag2", "i_mag1", "i_mag0", "q_sign", "q_mag2", "q_mag1", "q_mag0")

# Function testbench timing: power-on settling, then 16 states
START_S = 10e-9
STEP_S = 0.75e-9
SETTLE_S = 0.55e-9


def sign_magnitude(code):
    """Sign bit (1 for negative) and three magnitude bits, MSB first."""
    if not isinstance(code, int) or not -7 <= code <= 7:
        raise ValueError(f"code {code!r} is not an integer from -7 to 7")
    magnitude = abs(code)
    return (int(code < 0), (magnitude >> 2) & 1, (magnitude >> 1) & 1, magnitude & 1)


def pin_levels(code_i, code_q):
    """Pin levels (0 or 1) in the order of PINS."""
    return sign_magnitude(code_i) + sign_magnitude(code_q)


def pwl_sources(start, step, edge, ramp):
    """PWL drivers: state 0 from power-on (rising with the supply ramp), state k from start + k * step."""
    states = [pin_levels(i, q) for i, q in NOMINAL_CODES]
    lines = []
    for index, pin in enumerate(PINS):
        level = states[0][index]
        points = [(0.0, 0), (ramp, level)]
        for k in range(1, len(states)):
            new = states[k][index]
            if new != level:
                edge_start = start + k * step
                points += [(edge_start, level), (edge_start + edge, new)]
                level = new
        values = " ".join(f"{time:.4e} {'{vdd}' if value else '0'}" for time, value in points)
        lines.append(f"vcode_{pin} {pin}_drv 0 dc 0 pwl({values})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, default=START_S, help="time of state 0 (s)")
    parser.add_argument("--step", type=float, default=STEP_S, help="time a state (s)")
    parser.add_argument("--edge", type=float, default=50e-12, help="edge time (s)")
    parser.add_argument("--ramp", type=float, default=1e-9, help="supply ramp (s)")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    with open(args.output, "w") as handle:
        handle.write("* Code pin drivers of the function testbench, written by scripts/codes.py\n")
        handle.write("\n".join(pwl_sources(args.start, args.step, args.edge, args.ramp)) + "\n")
    print(f"codes: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
