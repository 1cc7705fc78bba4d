"""Constellation of the Verilog-A model over all 256 codes."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PINS = ("i_sign", "i_mag2", "i_mag1", "i_mag0", "q_sign", "q_mag2", "q_mag1", "q_mag0")
COLUMNS = ("code_i", "code_q", "s21_real", "s21_imag", "i_sign", "q_sign")


class ConstellationError(RuntimeError):
    """Raised when the card is unusable or the simulation leaves no constellation."""


def card_model(text):
    """Name of the first rubiqa model in a card, and the temperature it was fitted at (or None)."""
    found = re.search(r"^\s*\.model\s+(\S+)\s+rubiqa\b", text, flags=re.M | re.I)
    if not found:
        raise ConstellationError("the card holds no .model line of type rubiqa")
    temperature = re.search(r"^\*.*,\s*(-?\d+(?:\.\d+)?) C\)", text, flags=re.M)
    return found.group(1), float(temperature.group(1)) if temperature else None


def deck(osdi, card, model, frequency, temperature, vdd):
    lines = ["Rubiqa model constellation", ".control", f"pre_osdi {osdi}", ".endc", f".include {card}",
             f".temp {temperature:g}", f"vsupply vcc 0 dc {vdd:g}", "iref_bench vcc iref dc 100u",
             "vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100"]

    # Code pins through the driver's 1 kohm, as in the testbenches
    for pin in PINS:
        lines += [f"rdrv_{pin} {pin}_drv {pin} 1k", f"vcode_{pin} {pin}_drv 0 dc 0"]
    lines.append(f"ndut rf_in out_p out_n vcc 0 iref {' '.join(PINS)} {model}")

    # Every sign and magnitude of both paths, one S-parameter point each
    lines += [".control", "set numdgt=12", "let high = @vsupply[dc]", "let code = 0", "while code < 256",
              "let sign_i = floor(code / 128)", "let magnitude_i = floor(code / 16) - 8 * sign_i",
              "let sign_q = floor(code / 8) - 2 * floor(code / 16)", "let magnitude_q = code - 8 * floor(code / 8)"]
    for path in ("i", "q"):
        lines += [f"alter vcode_{path}_sign dc = high * sign_{path}",
                  f"alter vcode_{path}_mag2 dc = high * floor(magnitude_{path} / 4)",
                  f"alter vcode_{path}_mag1 dc = high * (floor(magnitude_{path} / 2) - 2 * floor(magnitude_{path} / 4))",
                  f"alter vcode_{path}_mag0 dc = high * (magnitude_{path} - 2 * floor(magnitude_{path} / 2))"]
    lines += [f"sp lin 1 {frequency:.9g} {frequency:.9g}", "let s21_real = real(S_2_1)",
              "let s21_imag = imag(S_2_1)",
              'echo "$&sign_i $&magnitude_i $&sign_q $&magnitude_q $&s21_real $&s21_imag" >> constellation.txt',
              "destroy all", "let code = code + 1", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_rows(text):
    """Rows of the simulation's output, with signed codes; +0 and -0 are both code 0."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 6:
            raise ConstellationError(f"unreadable line {line!r}")
        try:
            sign_i, magnitude_i, sign_q, magnitude_q = (int(round(float(word))) for word in words[:4])
            real, imaginary = float(words[4]), float(words[5])
        except ValueError:
            raise ConstellationError(f"unreadable line {line!r}") from None
        if sign_i not in (0, 1) or sign_q not in (0, 1) or not (0 <= magnitude_i <= 7 and 0 <= magnitude_q <= 7):
            raise ConstellationError(f"code out of range in {line!r}")
        rows.append({"code_i": -magnitude_i if sign_i else magnitude_i,
                     "code_q": -magnitude_q if sign_q else magnitude_q,
                     "s21_real": real, "s21_imag": imaginary, "i_sign": sign_i, "q_sign": sign_q})
    keys = {(row["i_sign"], row["code_i"], row["q_sign"], row["code_q"]) for row in rows}
    if len(rows) != 256 or len(keys) != 256:
        raise ConstellationError(f"expected 256 distinct codes, got {len(rows)} rows and {len(keys)} codes")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", required=True, help="model card written by the model testbench")
    parser.add_argument("--frequency", type=float, required=True, help="Hz")
    parser.add_argument("--temperature", type=float, default=25.0, help="C")
    parser.add_argument("--vdd", type=float, default=3.3, help="V")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "rubiqa.osdi"), help="compiled model")
    parser.add_argument("--output", required=True, help="CSV file")
    args = parser.parse_args(argv)
    card, osdi = Path(args.card).resolve(), Path(args.osdi).resolve()

    try:
        for path in (card, osdi):
            if not path.is_file():
                raise ConstellationError(f"{path} is missing")
        if not args.frequency > 0:
            raise ConstellationError(f"frequency {args.frequency:g} Hz is not positive")
        model, fitted = card_model(card.read_text())
        if fitted is not None and abs(fitted - args.temperature) > 0.5:
            print(f"constellation: note that the card was fitted at {fitted:g} C and the model has no "
                  f"temperature law, so this is its constellation at {fitted:g} C")
        print(f"constellation: {model} at {args.frequency / 1e9:g} GHz, 256 codes")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "constellation.sp").write_text(
                deck(osdi, card, model, args.frequency, args.temperature, args.vdd))
            run = subprocess.run(["ngspice", "-b", "constellation.sp"], cwd=folder, capture_output=True, text=True,
                                 env={**os.environ, "SPICE_USERINIT_DIR": folder}, timeout=600)
            output = Path(folder) / "constellation.txt"
            if run.returncode != 0 or not output.is_file():
                raise ConstellationError("ngspice failed\n" + (run.stdout + run.stderr)[-2000:])
            rows = read_rows(output.read_text())
    except (ConstellationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"constellation: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, "s21_real": f"{row['s21_real']:.9g}", "s21_imag": f"{row['s21_imag']:.9g}"})
    print(f"constellation: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
