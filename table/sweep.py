"""Figures of one code table over frequency and temperature."""

import csv
import subprocess
import sys
from pathlib import Path

import numpy as np

from table import search

FREQUENCIES_HZ = np.arange(57e9, 64e9 + 1, 0.5e9)
CONSTELLATION = Path(__file__).resolve().parents[1] / "scripts" / "constellation.py"


class SweepError(ValueError):
    """Raised when a point of the map cannot be characterised."""


def add_arguments(parser):
    parser.add_argument("--card", required=True, action="append",
                        help="TEMPERATURE=CARD, a model card fitted at that temperature (C); once for each")
    parser.add_argument("--table", required=True, help="table CSV written by the search")
    parser.add_argument("--output", required=True, help="map CSV to write")
    parser.add_argument("--work", default="build/table/map", help="folder for the constellations")


def characterise(card, frequency, temperature, path):
    """Run the model's constellation at one point."""
    command = [sys.executable, str(CONSTELLATION), "--card", str(card), "--frequency", f"{frequency:.6g}",
               "--temperature", f"{temperature:g}", "--output", str(path)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"constellation at {frequency / 1e9:g} GHz, {temperature:g} C failed: "
                         f"{result.stderr.strip() or result.stdout.strip()}")
    return search.read_constellation(path)


def cards_by_temperature(entries):
    """{temperature (C): card path} from TEMPERATURE=CARD entries, in rising temperature.

    The model has no temperature law, so every temperature needs a card
    fitted at that temperature.
    """
    cards = {}
    for entry in entries:
        temperature, separator, path = str(entry).partition("=")
        try:
            value = float(temperature)
        except ValueError:
            value = None
        if not separator or value is None or not path:
            raise SweepError(f"--card {entry}: give TEMPERATURE=CARD")
        if value in cards:
            raise SweepError(f"two cards for {value:g} C")
        if not Path(path).is_file():
            raise SweepError(f"{path}: model card is missing, run the model testbench first")
        cards[value] = Path(path)
    return dict(sorted(cards.items()))


def main(args):
    cards = cards_by_temperature(args.card)
    if not CONSTELLATION.is_file():
        raise SweepError(f"{CONSTELLATION} is missing")
    codes = search.read_table(args.table)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)

    rows = []
    for temperature, card in cards.items():
        for frequency in FREQUENCIES_HZ:
            path = work / f"constellation_{frequency / 1e9:g}ghz_{temperature:g}c.csv"
            constellation = characterise(card, frequency, temperature, path)
            table = search.nominal(constellation, codes)
            nominal = search.nominal(constellation, search.NOMINAL_CODES)
            rows.append((frequency, temperature, table, nominal))
            print(f"map: {frequency / 1e9:5.1f} GHz {temperature:5.0f} C  table {table.phase_rms_deg:6.3f} deg "
                  f"{table.gain_rms_db:6.3f} dB  nominal {nominal.phase_rms_deg:6.3f} deg {nominal.gain_rms_db:6.3f} dB")

    # Write one row a point, then the worst of the table over the map
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_ghz", "temperature_c", "phase_rms_deg", "gain_rms_db",
                         "nominal_phase_rms_deg", "nominal_gain_rms_db"])
        for frequency, temperature, table, nominal in rows:
            writer.writerow([f"{frequency / 1e9:g}", f"{temperature:g}", f"{table.phase_rms_deg:.4f}",
                             f"{table.gain_rms_db:.4f}", f"{nominal.phase_rms_deg:.4f}", f"{nominal.gain_rms_db:.4f}"])
    worst_phase = max(rows, key=lambda row: row[2].phase_rms_deg)
    worst_gain = max(rows, key=lambda row: row[2].gain_rms_db)
    print(f"map: {output}, worst rms phase error {worst_phase[2].phase_rms_deg:.3f} deg "
          f"({worst_phase[0] / 1e9:g} GHz, {worst_phase[1]:g} C), worst rms gain error "
          f"{worst_gain[2].gain_rms_db:.3f} dB ({worst_gain[0] / 1e9:g} GHz, {worst_gain[1]:g} C)")
    return 0
