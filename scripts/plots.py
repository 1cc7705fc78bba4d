"""Datasheet plots from the sign-off run folders.

Generated files: every PNG that this script writes into doc/ is made here from
the run folders of `signoff run signoff/rubiqa.toml` and is not edited by hand.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import post  # noqa: E402
import rfmeas  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SIZE = (6.0, 3.6)


class PlotError(RuntimeError):
    """Raised when a run folder lacks what a plot needs."""


def states(folder):
    """Frequencies and the 16 states' S11 and S21 of one sparam run."""
    frequency, data = post._sweeps(folder, "sparam_{k}.txt", rfmeas_states(), ("s_1_1", "s_2_1"))
    return frequency, data["s_1_1"], data["s_2_1"]


def rfmeas_states():
    return len(rfmeas.NOMINAL_CODES)


def phase_and_gain(spec, output):
    """16-state relative phase and gain over the band, typical."""
    frequency, _, s21 = states(spec / "sparam" / "typical")
    relative = np.degrees(np.unwrap(np.angle(s21 / s21[0]), axis=0))
    relative = np.mod(relative + 5.0, 360.0) - 5.0
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for k in range(s21.shape[0]):
        left.plot(frequency / 1e9, relative[k], color="C0", linewidth=0.8)
        right.plot(frequency / 1e9, 20 * np.log10(np.abs(s21[k])), linewidth=0.8)
    left.set(xlabel="Frequency (GHz)", ylabel="Phase against state 0 (deg)", yticks=np.arange(0, 361, 45))
    right.set(xlabel="Frequency (GHz)", ylabel="Gain (dB)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle("16 states, extracted core, typical")
    save(figure, output)


def phase_error_by_corner(spec, output):
    """RMS phase error against frequency at every corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, _, s21 = states(spec / "sparam" / corner)
        errors = rfmeas.phase_errors_deg(s21)
        centred = errors - errors.mean(axis=0)
        axis.plot(frequency / 1e9, np.sqrt((centred ** 2).mean(axis=0)), label=corner)
    finish(figure, axis, 7.0, output, xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)", ylim=(0, 8),
           title="RMS phase error, extracted core")


def noise_by_state(spec, output):
    """Noise figure of each state at every corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        _, data = post._sweeps(spec / "noise" / corner, "noise_{k}.txt", rfmeas_states(), ("inoise_spectrum",))
        figures = rfmeas.noise_figure_db(np.abs(data["inoise_spectrum"][:, 0]))
        axis.plot(np.arange(len(figures)) * rfmeas.STEP_DEG, figures, marker="o", markersize=3, label=corner)
    finish(figure, axis, 16.0, output, xlabel="State phase (deg)", ylabel="Noise figure at 60 GHz (dB)",
           xticks=np.arange(0, 361, 45), title="Noise figure by state, extracted core")


def input_match(spec, output):
    """Worst S11 of the 16 states at every corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, s11, _ = states(spec / "sparam" / corner)
        axis.plot(frequency / 1e9, 20 * np.log10(np.abs(s11)).max(axis=0), label=corner)
    finish(figure, axis, -9.0, output, xlabel="Frequency (GHz)", ylabel="Worst S11 of 16 states (dB)",
           title="Input match, extracted core")


def constellation(spec, output):
    """The model's 16 states against the transistors' at 60 GHz, typical."""
    path = spec / "model" / "typical" / "model_states.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        rows = list(csv.DictReader(path.open()))
        points = {kind: np.array([10 ** (float(row[f"{kind}_gain_db"]) / 20)
                                  * np.exp(1j * np.radians(float(row[f"{kind}_phase_deg"]))) for row in rows])
                  for kind in ("transistor", "model")}
    except (KeyError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if len(rows) != rfmeas_states():
        raise PlotError(f"{path} holds {len(rows)} states")
    figure, axis = plt.subplots(figsize=(4.2, 4.2))
    axis.plot(points["transistor"].real, points["transistor"].imag, "o", label="transistors (extracted core)")
    axis.plot(points["model"].real, points["model"].imag, "x", color="C3", label="model")
    axis.set(xlabel="Re S21", ylabel="Im S21", aspect="equal", title="16 states at 60 GHz, typical")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="center")
    save(figure, output)


def table_map(path, output):
    """RMS phase and gain error of the code table over the band at each temperature."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(path.open())]
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not rows:
        raise PlotError(f"{path} holds no points")
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for index, temperature in enumerate(sorted({row["temperature_c"] for row in rows})):
        points = sorted((row for row in rows if row["temperature_c"] == temperature), key=lambda row: row["frequency_ghz"])
        frequency = [row["frequency_ghz"] for row in points]
        colour = f"C{index}"
        left.plot(frequency, [row["phase_rms_deg"] for row in points], color=colour, label=f"table, {temperature:g} °C")
        left.plot(frequency, [row["nominal_phase_rms_deg"] for row in points], color=colour, linestyle="--",
                  label=f"nominal, {temperature:g} °C")
        right.plot(frequency, [row["gain_rms_db"] for row in points], color=colour)
        right.plot(frequency, [row["nominal_gain_rms_db"] for row in points], color=colour, linestyle="--")
    left.set(xlabel="Frequency (GHz)", ylabel="RMS phase error (deg)")
    right.set(xlabel="Frequency (GHz)", ylabel="RMS gain error (dB)")
    for axis in (left, right):
        axis.grid(alpha=0.3)
    left.legend(fontsize=6, ncol=2)
    figure.suptitle("Code table from the model at 60 GHz, typical, over band and temperature (model)")
    save(figure, output)


def finish(figure, axis, limit, output, **settings):
    """Limit line, labels, grid and legend of a one-axis plot, then save it."""
    axis.axhline(limit, color="k", linestyle="--", linewidth=0.8, label="limit")
    axis.set(**settings)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    size = Path(output).stat().st_size
    if size > 200_000:
        raise PlotError(f"{output} is {size} bytes, over 200 kB")
    print(f"plots: wrote {output} ({size // 1000} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="spec folder of a sign-off run, such as build/signoff/rubiqa/spec")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    parser.add_argument("--map", help="map.csv of make table-map, for the code table's plot")
    args = parser.parse_args(argv)
    spec, output = Path(args.spec), Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    plots = {"states.png": phase_and_gain, "phase_error.png": phase_error_by_corner,
             "noise.png": noise_by_state, "input_match.png": input_match, "constellation.png": constellation}
    if args.map:
        plots["table_map.png"] = lambda _spec, path: table_map(args.map, path)
    try:
        for name, plot in plots.items():
            plot(spec, output / name)
    except (post.DataError, rfmeas.MeasurementError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
