"""Figures of a testbench run, from the files that its deck wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

import codes
import netlist
import rfmeas

STATES = 16
CENTRE_HZ = 60e9


class DataError(ValueError):
    """Raised when a file that a deck should have written is missing or garbled."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames); repeated names pair into complex."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path} holds no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise DataError(f"{path}: rows do not match the {len(names)} columns of the header")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return columns


def _column(columns, name, path):
    if name not in columns:
        raise DataError(f"{path} has no column {name}")
    return columns[name]


def _sweeps(folder, pattern, count, names):
    """Stack the named columns of count files (pattern with {k}) into arrays of states x points."""
    stacked = {name: [] for name in names}
    scale = None
    for k in range(count):
        path = Path(folder) / pattern.format(k=k)
        columns = read_wrdata(path)
        frequency = _column(columns, "frequency", path).real
        if scale is None:
            scale = frequency
        elif frequency.shape != scale.shape or not np.allclose(frequency, scale):
            raise DataError(f"{path} has another frequency grid")
        for name in names:
            stacked[name].append(_column(columns, name, path))
    return scale, {name: np.array(values) for name, values in stacked.items()}


def _at(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e6:
        raise DataError(f"no point at {target / 1e9:g} GHz")
    return values[:, index]


def sparam(folder):
    frequency, data = _sweeps(folder, "sparam_{k}.txt", STATES, ("s_1_1", "s_2_1"))
    s21 = data["s_2_1"]
    centre = _at(frequency, s21, CENTRE_HZ)
    return {
        "phase_rms_deg": rfmeas.phase_rms_deg(s21),
        "phase_rms_60ghz_deg": rfmeas.phase_rms_deg(centre),
        "gain_rms_db": rfmeas.gain_rms_db(centre),
        "gain_mean_db": rfmeas.gain_mean_db(centre),
        "s11_max_db": rfmeas.worst_db(data["s_1_1"]),
    }


def quadrature(folder):
    """Q path against the I path at the output: state 4 over state 0, less 90 degrees, worst over the band."""
    frequency, data = _sweeps(folder, "quadrature_{k}.txt", 2, ("s_2_1",))
    in_phase, quadrature = data["s_2_1"]
    if np.any(np.abs(in_phase) == 0):
        raise DataError("state 0 has no output")
    ratio = quadrature / in_phase
    error = rfmeas.wrap_deg(np.degrees(np.angle(ratio)) - 90.0)
    amplitude = 20.0 * np.log10(np.abs(ratio))
    return {
        "quadrature_error_deg": float(np.abs(error).max()),
        "amplitude_error_db": float(np.abs(amplitude).max()),
        "quadrature_60ghz_deg": float(_at(frequency, error[None, :], CENTRE_HZ)[0]),
        "amplitude_60ghz_db": float(_at(frequency, amplitude[None, :], CENTRE_HZ)[0]),
    }


def stability(folder):
    _, data = _sweeps(folder, "stability_{k}.txt", STATES, ("s_1_1", "s_1_2", "s_2_1", "s_2_2"))
    mu = rfmeas.mu_factor(data["s_1_1"], data["s_1_2"], data["s_2_1"], data["s_2_2"])
    return {"mu_min": float(mu.min())}


def drift(folder):
    values = {}
    for temperature in ("25", "85"):
        frequency, data = _sweeps(folder, f"drift{temperature}_{{k}}.txt", STATES, ("s_2_1",))
        values[temperature] = _at(frequency, data["s_2_1"], CENTRE_HZ)
    return {"phase_drift_deg": rfmeas.phase_drift_deg(values["25"], values["85"])}


def noise(folder):
    _, data = _sweeps(folder, "noise_{k}.txt", STATES, ("inoise_spectrum",))
    figures = rfmeas.noise_figure_db(np.abs(data["inoise_spectrum"][:, 0]))
    return {"nf_max_db": float(figures.max()), "nf_min_db": float(figures.min())}


def noise_known(folder, source_ohm=50.0, load_ohm=100.0):
    """Noise figure of a matched attenuator at 290 K against its own loss, which it must equal."""
    _, data = _sweeps(folder, "noise_{k}.txt", 1, ("inoise_spectrum",))
    _, response = _sweeps(folder, "known_{k}.txt", 1, ("vout",))
    figure = float(rfmeas.noise_figure_db(np.abs(data["inoise_spectrum"][0, 0])))
    loss = -rfmeas.transducer_gain_db(response["vout"][0, 0], source_ohm, load_ohm)
    return {"known_nf_db": figure, "known_loss_db": loss, "known_error_db": abs(figure - loss)}


def vga_law(folder):
    codes = list(range(-7, 8))
    frequency, data = _sweeps(folder, "law_{k}.txt", len(codes), ("s_2_1",))
    gains = dict(zip(codes, _at(frequency, data["s_2_1"], CENTRE_HZ)))
    full = abs(gains[7])
    return {
        "law_error_lsb": rfmeas.law_error_lsb(gains),
        "law_phase_spread_deg": rfmeas.law_phase_spread_deg(gains),
        "zero_error_lsb": float(abs(gains[0]) / full * 7),
        "full_scale_gain_db": float(20.0 * np.log10(full)),
    }


def function(folder, start=codes.START_S, step=codes.STEP_S, settle=codes.SETTLE_S):
    path = Path(folder) / "function.txt"
    columns = read_wrdata(path)
    time = _column(columns, "time", path).real
    output = _column(columns, "v(out_p,out_n)", path).real if "v(out_p,out_n)" in columns else None
    if output is None:
        output = _column(columns, "v(out_p)", path).real - _column(columns, "v(out_n)", path).real
    phasors = [rfmeas.tone(time, output, CENTRE_HZ, start + k * step + settle, start + (k + 1) * step)
               for k in range(STATES)]
    figures = {"states_ok": rfmeas.states_in_bins(phasors)}
    figures.update(collector_emitter(folder))
    return figures


def collector_emitter(folder):
    """Highest and lowest VCE of any HBT over the states' operating points."""
    folder = Path(folder)
    deck = ""
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise DataError(f"{path} is missing")
        deck += path.read_text() + "\n"
    terminals = netlist.hbt_terminals(deck)
    highest, lowest = -np.inf, np.inf
    for k in range(STATES):
        path = folder / f"op_{k}.txt"
        if not path.is_file():
            raise DataError(f"{path} is missing")
        volts = netlist.collector_emitter_volts(terminals, netlist.read_operating_point(path.read_text()))
        highest = max(highest, max(volts.values()))
        lowest = min(lowest, min(volts.values()))
    return {"vce_max_v": float(highest), "vce_min_v": float(lowest), "hbt_count": len(terminals)}


def common_mode(folder):
    """Output common mode of each state's operating point, its range over the states, and the HBT VCE."""
    folder = Path(folder)
    levels = []
    for k in range(STATES):
        path = folder / f"op_{k}.txt"
        if not path.is_file():
            raise DataError(f"{path} is missing")
        volts = netlist.read_operating_point(path.read_text())
        missing = [name for name in ("out_p", "out_n", "vcc") if name not in volts]
        if missing:
            raise DataError(f"{path} has no {missing[0]}")

        # A failed operating point leaves the outputs at a rail
        if not all(0.0 < volts[name] < volts["vcc"] for name in ("out_p", "out_n")):
            raise DataError(f"{path}: the outputs lie outside 0 to vcc")
        levels.append((volts["out_p"] + volts["out_n"]) / 2)

    rows = ["state,code_i,code_q,common_mode_v"]
    rows += [f"{k},{code_i},{code_q},{level:.6f}" for k, ((code_i, code_q), level)
             in enumerate(zip(rfmeas.NOMINAL_CODES, levels))]
    (folder / "common_mode.csv").write_text("\n".join(rows) + "\n")
    figures = {"cm_min_v": min(levels), "cm_max_v": max(levels), "cm_range_v": max(levels) - min(levels),
               "cm_min_state": int(np.argmin(levels)), "cm_max_state": int(np.argmax(levels))}
    figures.update(collector_emitter(folder))
    return figures


def p1db(folder, source_ohm=50.0, window=(0.2e-9, 0.5e-9)):
    """Input 1 dB compression from the levels that the sweep reached, each from its own waveform."""
    folder = Path(folder)
    path = folder / "p1db_levels.txt"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        levels = [float(line) for line in path.read_text().split()]
    except ValueError:
        raise DataError(f"{path} is garbled") from None
    gains = []
    for index, level in enumerate(levels):
        wave_path = folder / f"p1db_{index}.txt"
        columns = read_wrdata(wave_path)
        time = _column(columns, "time", wave_path).real
        output = _column(columns, "v(out_p)", wave_path).real - _column(columns, "v(out_n)", wave_path).real
        emf = np.sqrt(8.0 * source_ohm * 1e-3 * 10.0 ** (level / 10.0))
        gains.append(20.0 * np.log10(abs(rfmeas.tone(time, output, CENTRE_HZ, *window)) / emf))

    # Sort the levels, since the sweep halves its last bracket after a coarse rise
    order = np.argsort(levels)
    if levels[0] != min(levels):
        raise DataError(f"{path} does not start at its lowest level")
    value, reached = rfmeas.input_p1db(np.asarray(levels)[order], np.asarray(gains)[order])
    if not reached:
        print(f"note: no 1 dB compression up to {value:g} dBm, so input_p1db_dbm is a lower bound")
    return {"input_p1db_dbm": value, "p1db_reached": int(reached)}


def power(folder, window=1e-9):
    path = Path(folder) / "power.txt"
    columns = read_wrdata(path)
    time = _column(columns, "time", path).real
    current = -_column(columns, "i(vsupply)", path).real
    volts = _column(columns, "v(vcc)", path).real
    keep = time >= time[-1] - window
    if np.count_nonzero(keep) < 2:
        raise DataError(f"{path} has too few points in the last {window:g} s")
    watts, seconds = current[keep] * volts[keep], time[keep]
    energy = float(np.sum((watts[1:] + watts[:-1]) / 2 * np.diff(seconds)))
    return {"supply_mw": energy / (seconds[-1] - seconds[0]) * 1e3}


BENCHES = {
    "sparam": sparam, "quadrature": quadrature, "stability": stability, "drift": drift, "noise": noise,
    "noise_known": noise_known, "vga_law": vga_law, "function": function, "p1db": p1db, "power": power,
    "common_mode": common_mode,
}


def print_figures(figures):
    """Print each figure as the sign-off reads it, one 'name = value' line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    print(f"post: {args.bench} from {args.folder}")
    try:
        figures = BENCHES[args.bench](args.folder)
    except (DataError, rfmeas.MeasurementError, netlist.NetlistError) as error:
        print(f"post: {args.bench} failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
