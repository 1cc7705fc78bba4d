import math
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from test_post import write_wrdata

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from table import touchstone  # noqa: E402

FREQUENCIES = np.linspace(57e9, 64e9, 15)


def series_resistor(ohms=50.0, port_ohms=(50.0, 100.0)):
    """S-matrix of a series resistor between two ports of unequal reference impedance."""
    first, second = port_ohms
    total = ohms + first + second
    s11 = (ohms + second - first) / total
    s22 = (ohms + first - second) / total
    s21 = 2 * math.sqrt(first * second) / total
    return s11, s21, s21, s22


def write_run(folder, with_reverse=True, states=16):
    # 50 ohm in series from 50 to 100 ohm: S11 = 0.5, S21 = S12 = 0.7071, S22 = 0.
    # Each state is turned by its own phase so that a swapped file shows.
    s11, s21, s12, s22 = series_resistor()
    for k in range(states):
        turn = np.exp(1j * np.radians(22.5 * k))
        columns = {"frequency": FREQUENCIES,
                   "S_1_1": np.full(FREQUENCIES.size, s11, complex),
                   "S_2_1": np.full(FREQUENCIES.size, s21 * turn, complex)}
        if with_reverse:
            columns["S_1_2"] = np.full(FREQUENCIES.size, s12 * turn, complex)
            columns["S_2_2"] = np.full(FREQUENCIES.size, s22 + 0.1j, complex)
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_wrdata(Path(folder) / f"sparam_{k}.txt", columns)


def test_series_resistor_known_answer():
    s11, s21, s12, s22 = series_resistor()
    assert (s11, s21, s22) == pytest.approx((0.5, math.sqrt(0.5), 0.0))

    # Check the hand formula against scikit-rf's own series element
    line = skrf.media.DefinedGammaZ0(skrf.Frequency(60, 60, 1, "GHz"), z0_port=50)
    element = line.resistor(50.0)
    element.renormalize([50.0, 100.0])
    assert element.s[0] == pytest.approx(np.array([[s11, s12], [s21, s22]]), abs=1e-6)


def test_writes_every_state_and_reads_back(tmp_path):
    write_run(tmp_path / "run")
    written = touchstone.write_states(tmp_path / "run", tmp_path / "out", ["typical corner"])
    print(f"touchstone: {len(written)} files")
    assert [path.name for path in written] == [f"rubiqa_state{k:02d}.s2p" for k in range(16)]

    s11, s21, s12, s22 = series_resistor()
    for k, path in enumerate(written):
        network = skrf.Network(str(path))
        turn = np.exp(1j * np.radians(22.5 * k))
        assert network.f == pytest.approx(FREQUENCIES)
        assert network.z0[0] == pytest.approx([50.0, 100.0])
        assert network.s[:, 0, 0] == pytest.approx(np.full(15, s11))
        assert network.s[:, 1, 0] == pytest.approx(np.full(15, s21 * turn))
        assert network.s[:, 0, 1] == pytest.approx(np.full(15, s12 * turn))
        assert network.s[:, 1, 1] == pytest.approx(np.full(15, s22 + 0.1j))
        text = path.read_text()
        assert f"state {k}," in text and "typical corner" in text
        assert "not simulated" not in text


def test_missing_reverse_terms_are_said_to_be_missing(tmp_path):
    write_run(tmp_path / "run", with_reverse=False)
    written = touchstone.write_states(tmp_path / "run", tmp_path / "out")
    text = written[3].read_text()
    assert "S12 is not simulated" in text and "S22 is not simulated" in text
    network = skrf.Network(str(written[3]))
    assert np.all(network.s[:, 0, 1] == 0) and np.all(network.s[:, 1, 1] == 0)


def test_missing_state_fails(tmp_path):
    write_run(tmp_path / "run", states=15)
    with pytest.raises(touchstone.TouchstoneError, match="sparam_15.txt is missing"):
        touchstone.write_states(tmp_path / "run", tmp_path / "out")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(touchstone.TouchstoneError, match="run folder is missing"):
        touchstone.write_states(tmp_path / "none", tmp_path / "out")


def test_falling_frequencies_fail():
    with pytest.raises(touchstone.TouchstoneError, match="must rise"):
        touchstone.network(FREQUENCIES[::-1], np.zeros(15), np.zeros(15))
