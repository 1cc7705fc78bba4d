"""Touchstone files of the nominal states."""

from pathlib import Path

import numpy as np
import skrf

import post
import rfmeas

# Port impedances of the sparam bench: 50 ohm input, 100 ohm differential output
PORT_OHMS = (50.0, 100.0)


class TouchstoneError(ValueError):
    """Raised when a sparam run cannot give the files."""


def read_state(folder, k):
    """Frequency and the 2 x 2 S-matrix of one state, with S12 and S22 None where the run lacks them."""
    path = Path(folder) / f"sparam_{k}.txt"
    try:
        columns = post.read_wrdata(path)
    except post.DataError as error:
        raise TouchstoneError(str(error)) from None
    for name in ("frequency", "s_1_1", "s_2_1"):
        if name not in columns:
            raise TouchstoneError(f"{path} has no column {name}")
    frequency = np.real(columns["frequency"])
    reverse = {name: columns.get(name) for name in ("s_1_2", "s_2_2")}
    return frequency, columns["s_1_1"], columns["s_2_1"], reverse["s_1_2"], reverse["s_2_2"]


def network(frequency, s11, s21, s12=None, s22=None, name="state", comments=()):
    """Two-port of one state. Missing reverse terms are written as zero and said so in the comments."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0 or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{name}: the frequencies must rise")
    matrix = np.zeros((frequency.size, 2, 2), dtype=complex)
    matrix[:, 0, 0] = s11
    matrix[:, 1, 0] = s21
    comments = list(comments)
    for (row, column), values, label in (((0, 1), s12, "S12"), ((1, 1), s22, "S22")):
        if values is None:
            comments.append(f"{label} is not simulated by this run and is written as 0")
        else:
            matrix[:, row, column] = values
    if not np.all(np.isfinite(matrix)):
        raise TouchstoneError(f"{name}: S-parameters that are not finite")
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=list(PORT_OHMS),
                          name=name)
    result.comments = "\n".join(comments)
    return result


def write(result, folder):
    """Touchstone 2.0, which keeps each port's own reference impedance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{result.name}.s2p"
    path.write_text(result.write_touchstone(return_string=True, version="2.0"))
    return path


def write_states(run_folder, output, notes=()):
    """One .s2p file per nominal state of a sparam run."""
    run_folder = Path(run_folder)
    if not run_folder.is_dir():
        raise TouchstoneError(f"{run_folder}: run folder is missing")
    written = []
    for k, (code_i, code_q) in enumerate(rfmeas.NOMINAL_CODES):
        frequency, s11, s21, s12, s22 = read_state(run_folder, k)
        comments = [
            f"Rubiqa state {k}, nominal phase {k * rfmeas.STEP_DEG:.1f} deg, code I {code_i}, code Q {code_q}",
            f"From the sparam testbench run in {run_folder}",
            "Port 1 is rf_in (50 ohm), port 2 is out_p to out_n (100 ohm differential)",
        ] + list(notes)
        result = network(frequency, s11, s21, s12, s22, name=f"rubiqa_state{k:02d}", comments=comments)
        written.append(write(result, output))
    return written
