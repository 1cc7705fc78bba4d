import shutil
from pathlib import Path

import numpy as np
import pytest

import codes
import netlist
import post
import rfmeas

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in np.array(data).T)
    Path(path).write_text(" ".join(names) + "\n" + rows + "\n")


def write_states(folder, pattern, s21, s11=None, frequency=(57e9, 60e9, 64e9)):
    for k, row in enumerate(s21):
        columns = {"frequency": np.array(frequency), "S_2_1": np.asarray(row, complex)}
        if s11 is not None:
            columns["S_1_1"] = np.asarray(s11[k], complex)
        write_wrdata(Path(folder) / pattern.format(k=k), columns)


def nominal_s21(frequencies=3):
    codes = np.array(rfmeas.NOMINAL_CODES, float)
    values = (codes[:, 0] + 1j * codes[:, 1]) / 7 * 0.5
    return np.repeat(values[:, None], frequencies, axis=1)


def test_sparam_figures_from_files(tmp_path):
    s11 = np.full((16, 3), 0.2 + 0j)
    s11[4, 2] = 0.4
    write_states(tmp_path, "sparam_{k}.txt", nominal_s21(), s11)
    figures = post.sparam(tmp_path)
    assert figures["phase_rms_deg"] == pytest.approx(2.87, abs=0.01)
    assert figures["gain_rms_db"] == pytest.approx(0.21, abs=0.01)
    codes = np.array(rfmeas.NOMINAL_CODES, float)
    expected = np.mean(20 * np.log10(np.hypot(codes[:, 0], codes[:, 1]) / 7 * 0.5))
    assert figures["gain_mean_db"] == pytest.approx(expected)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.4))


def test_sparam_fails_on_a_missing_state(tmp_path):
    write_states(tmp_path, "sparam_{k}.txt", nominal_s21(), np.zeros((16, 3)))
    (tmp_path / "sparam_9.txt").unlink()
    with pytest.raises(post.DataError):
        post.sparam(tmp_path)


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "sparam_0.txt"
    path.write_text("frequency S_2_1 S_2_1\n6e10 0.5 oops\n")
    with pytest.raises(post.DataError):
        post.read_wrdata(path)
    path.write_text("frequency S_2_1 S_2_1\n6e10 0.5\n")
    with pytest.raises(post.DataError):
        post.read_wrdata(path)


def quadrature_states(folder, error_deg, gain_ratio):
    in_phase = np.full(3, 0.5 + 0j)
    quadrature = 0.5 * np.asarray(gain_ratio) * np.exp(1j * np.radians(90.0 + np.asarray(error_deg)))
    write_states(folder, "quadrature_{k}.txt", [in_phase, quadrature])


def test_quadrature_error_and_amplitude_at_the_output(tmp_path):
    quadrature_states(tmp_path, [-2.0, 1.5, 4.0], [1.0, 1.2, 0.9])
    figures = post.quadrature(tmp_path)
    assert figures["quadrature_error_deg"] == pytest.approx(4.0)
    assert figures["amplitude_error_db"] == pytest.approx(20 * np.log10(1.2))
    assert figures["quadrature_60ghz_deg"] == pytest.approx(1.5)
    assert figures["amplitude_60ghz_db"] == pytest.approx(20 * np.log10(1.2))


def test_quadrature_picks_the_worst_in_either_order(tmp_path):
    quadrature_states(tmp_path, [-5.0, 1.0, 3.0], [0.5, 1.0, 1.1])
    first = post.quadrature(tmp_path)
    quadrature_states(tmp_path, [3.0, 1.0, -5.0], [1.1, 1.0, 0.5])
    last = post.quadrature(tmp_path)
    for figures in (first, last):
        assert figures["quadrature_error_deg"] == pytest.approx(5.0)
        assert figures["amplitude_error_db"] == pytest.approx(-20 * np.log10(0.5))


def test_quadrature_catches_swapped_paths(tmp_path):
    quadrature_states(tmp_path, [0.0, 0.0, 0.0], [1.0, 1.0, 1.0])
    (tmp_path / "quadrature_0.txt").rename(tmp_path / "swap.txt")
    (tmp_path / "quadrature_1.txt").rename(tmp_path / "quadrature_0.txt")
    (tmp_path / "swap.txt").rename(tmp_path / "quadrature_1.txt")
    figures = post.quadrature(tmp_path)
    assert figures["quadrature_error_deg"] == pytest.approx(180.0)
    assert abs(figures["quadrature_60ghz_deg"]) == pytest.approx(180.0)


def test_quadrature_fails_on_a_missing_or_garbled_state(tmp_path):
    quadrature_states(tmp_path, [0.0, 0.0, 0.0], [1.0, 1.0, 1.0])
    (tmp_path / "quadrature_1.txt").write_text("frequency S_2_1 S_2_1\n6e10 0.5 nan?\n")
    with pytest.raises(post.DataError):
        post.quadrature(tmp_path)
    (tmp_path / "quadrature_1.txt").unlink()
    with pytest.raises(post.DataError):
        post.quadrature(tmp_path)
    assert post.main(["quadrature", "--folder", str(tmp_path)]) == 1


def test_noise_known_answer_reads_its_loss_and_catches_a_factor_of_two(tmp_path):
    loss = (np.sqrt(2) + 1) ** 2
    # output per volt of EMF of the matched pad, and the input noise of a pad at 290 K
    vout = np.sqrt(1 / loss * 100 / (4 * 50))
    source_noise = 4 * rfmeas.BOLTZMANN * 290 * 50
    inoise = np.sqrt((loss - 1) * source_noise)
    write_wrdata(tmp_path / "known_0.txt", {"frequency": [60e9], "vout": np.array([vout + 0j])})
    write_wrdata(tmp_path / "noise_0.txt", {"frequency": [60e9], "inoise_spectrum": [inoise],
                                            "onoise_spectrum": [1e-9]})
    figures = post.noise_known(tmp_path)
    assert figures["known_loss_db"] == pytest.approx(7.656, abs=1e-3)
    assert figures["known_error_db"] < 1e-6
    write_wrdata(tmp_path / "noise_0.txt", {"frequency": [60e9], "inoise_spectrum": [inoise * np.sqrt(2)],
                                            "onoise_spectrum": [1e-9]})
    assert post.noise_known(tmp_path)["known_error_db"] > 0.1


def test_vga_law_from_files(tmp_path):
    frequency = (59e9, 60e9, 61e9)
    rows = [np.full(3, code / 7 * 0.4 + 0j) for code in range(-7, 8)]
    rows[7 + 2] = np.full(3, 2.5 / 7 * 0.4 + 0j)
    for k, row in enumerate(rows):
        write_wrdata(tmp_path / f"law_{k}.txt", {"frequency": np.array(frequency), "S_2_1": row})
    rows[7] = np.full(3, 0.01 + 0j)
    write_wrdata(tmp_path / "law_7.txt", {"frequency": np.array(frequency), "S_2_1": rows[7]})
    figures = post.vga_law(tmp_path)
    assert figures["law_error_lsb"] == pytest.approx(0.5)
    assert figures["zero_error_lsb"] == pytest.approx(0.01 / 0.4 * 7)
    (tmp_path / "law_3.txt").unlink()
    with pytest.raises(post.DataError):
        post.vga_law(tmp_path)


def test_function_counts_states_and_reads_vce(tmp_path):
    stop = codes.START_S + 16 * codes.STEP_S
    time = np.arange(0, stop, 0.5e-12)
    state = np.clip(np.floor((time - codes.START_S) / codes.STEP_S), 0, 15)
    phase = np.radians(22.5 * state)
    phase[(state == 6)] += np.radians(15.0)
    output = 0.05 * np.cos(2 * np.pi * 60e9 * time + phase)
    write_wrdata(tmp_path / "function.txt", {"time": time, "v(out_p)": output / 2, "v(out_n)": -output / 2})
    shutil.copy(CASES / "two_level.spice", tmp_path / "run.sp")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    for k in range(16):
        shutil.copy(CASES / "two_level_op.txt", tmp_path / f"op_{k}.txt")
    figures = post.function(tmp_path)
    assert figures["states_ok"] == 15
    assert figures["vce_max_v"] == pytest.approx(2.8)
    assert figures["vce_min_v"] == pytest.approx(1.2)
    (tmp_path / "op_11.txt").unlink()
    with pytest.raises(post.DataError):
        post.function(tmp_path)


def write_p1db_sweep(folder, levels, gains_db):
    time = np.arange(0, 1.5e-9, 0.25e-12)
    for index, (level, gain) in enumerate(zip(levels, gains_db)):
        emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        output = emf * 10 ** (gain / 20) * np.cos(2 * np.pi * 60e9 * time)
        write_wrdata(folder / f"p1db_{index}.txt", {"time": time, "v(out_p)": output, "v(out_n)": 0 * output})
    (folder / "p1db_levels.txt").write_text("\n".join(str(level) for level in levels) + "\n")


def test_p1db_from_waveforms(tmp_path):
    write_p1db_sweep(tmp_path, [-30, -29, -28], [6.0, 5.6, 4.6])
    figures = post.p1db(tmp_path)
    assert figures["input_p1db_dbm"] == pytest.approx(-28.4, abs=0.01)
    assert figures["p1db_reached"] == 1
    (tmp_path / "p1db_levels.txt").write_text("-30\nminus\n")
    with pytest.raises(post.DataError):
        post.p1db(tmp_path)


def test_p1db_from_a_halved_bracket(tmp_path):
    # Coarse rise to -20 dBm, then -22.5 (under 1 dB) and -21.25 (over), in the order run
    write_p1db_sweep(tmp_path, [-30, -25, -20, -22.5, -21.25], [6.0, 5.9, 4.0, 5.4, 4.8])
    figures = post.p1db(tmp_path)
    assert figures["input_p1db_dbm"] == pytest.approx(-22.5 + 1.25 * 0.4 / 0.6, abs=0.01)
    assert figures["p1db_reached"] == 1


def test_p1db_refuses_a_missing_level_or_a_late_reference(tmp_path):
    write_p1db_sweep(tmp_path, [-25, -30], [5.9, 6.0])
    with pytest.raises(post.DataError):
        post.p1db(tmp_path)
    write_p1db_sweep(tmp_path, [-30, -25], [6.0, 5.9])
    (tmp_path / "p1db_1.txt").unlink()
    with pytest.raises(post.DataError):
        post.p1db(tmp_path)


def test_power_average_known_answer(tmp_path):
    time = np.linspace(0, 5e-9, 501)
    write_wrdata(tmp_path / "power.txt", {"time": time, "i(vsupply)": np.full(501, -0.015),
                                          "v(vcc)": np.full(501, 3.3)})
    assert post.power(tmp_path)["supply_mw"] == pytest.approx(49.5)


def test_main_reports_a_missing_run_as_a_failure(tmp_path, capsys):
    assert post.main(["sparam", "--folder", str(tmp_path)]) == 1
    assert "failed" in capsys.readouterr().err


def test_state_table_rows(tmp_path):
    import states
    write_states(tmp_path, "sparam_{k}.txt", nominal_s21(), np.zeros((16, 3)))
    plain = np.array([row[4] for row in states.state_rows(tmp_path)])
    s21 = nominal_s21()
    s21[3] *= np.exp(1j * np.radians(4.0))
    write_states(tmp_path, "sparam_{k}.txt", s21, np.zeros((16, 3)))
    rows = states.state_rows(tmp_path)
    assert len(rows) == 16
    assert rows[5][1:3] == (-3, 6)
    errors = np.array([row[4] for row in rows])
    assert errors.mean() == pytest.approx(0.0, abs=1e-9)
    # state 3 moves 4 degrees, less its share of the mean
    assert errors[3] - plain[3] == pytest.approx(3.75)
    assert errors[2] - plain[2] == pytest.approx(-0.25)
    assert "| 5 | 112.5 | -3 | 6 |" in states.markdown(rows)
    assert states.main([str(tmp_path / "missing")]) == 1


def write_common_mode_states(folder, levels, spread=0.2):
    """Operating points of the 16 states, with each state's outputs spread about its common mode."""
    shutil.copy(CASES / "two_level.spice", folder / "run.sp")
    (folder / "cells.spice").write_text("* no cells\n")
    base = (CASES / "two_level_op.txt").read_text()
    for k, level in enumerate(levels):
        lines = base.splitlines() + [f"out_p = {level + spread / 2:.10e}", f"out_n = {level - spread / 2:.10e}"]
        (folder / f"op_{k}.txt").write_text("\n".join(lines) + "\n")


def test_common_mode_known_answer(tmp_path):
    levels = [2.70 + 0.01 * (k % 4) for k in range(16)]
    levels[5] = 2.58
    levels[12] = 2.83
    write_common_mode_states(tmp_path, levels)
    figures = post.common_mode(tmp_path)
    assert figures["cm_min_v"] == pytest.approx(2.58)
    assert figures["cm_max_v"] == pytest.approx(2.83)
    assert figures["cm_range_v"] == pytest.approx(0.25)
    assert (figures["cm_min_state"], figures["cm_max_state"]) == (5, 12)
    assert figures["vce_max_v"] == pytest.approx(2.8)
    rows = (tmp_path / "common_mode.csv").read_text().splitlines()
    assert rows[13] == "12,0,-7,2.830000"


def test_common_mode_range_in_either_order(tmp_path):
    rising = [2.60 + 0.01 * k for k in range(16)]
    write_common_mode_states(tmp_path, rising)
    first = post.common_mode(tmp_path)
    write_common_mode_states(tmp_path, rising[::-1])
    last = post.common_mode(tmp_path)
    for figures in (first, last):
        assert figures["cm_range_v"] == pytest.approx(0.15)
        assert figures["cm_max_v"] == pytest.approx(2.75)
    assert (first["cm_max_state"], last["cm_max_state"]) == (15, 0)


def test_common_mode_fails_on_a_missing_or_garbled_state(tmp_path):
    write_common_mode_states(tmp_path, [2.7] * 16)
    (tmp_path / "op_3.txt").write_text("out_p = 2.8\nout_n 2.6\n")
    with pytest.raises(netlist.NetlistError):
        post.common_mode(tmp_path)
    assert post.main(["common_mode", "--folder", str(tmp_path)]) == 1

    # A dump without the outputs, then one whose outputs sit at a rail, then none at all
    write_common_mode_states(tmp_path, [2.7] * 16)
    (tmp_path / "op_3.txt").write_text("vcc = 3.3\nxdut.inner = 2.1\n")
    with pytest.raises(post.DataError):
        post.common_mode(tmp_path)
    write_common_mode_states(tmp_path, [2.7] * 16, spread=1.5)
    with pytest.raises(post.DataError):
        post.common_mode(tmp_path)
    (tmp_path / "op_15.txt").unlink()
    with pytest.raises(post.DataError):
        post.common_mode(tmp_path)
