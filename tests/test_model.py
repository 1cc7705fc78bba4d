import math

import numpy as np
import pytest

import constellation
import model
import modelfit
import post
import rfmeas
from test_modelfit import parameters
from test_post import write_wrdata

SWEEP_HZ = np.linspace(57e9, 64e9, 8)


def truth():
    values = parameters(r_in=42.0, l_in=0.0, c_in=0.6e-12, r_out=176.0, gain=2.6, amplitude_imbalance=0.85,
                        phase_imbalance=1.4, delay_q=1.2e-12, tau_i=0.8e-12, noise_in=2.7e-9, v_compress=0.24,
                        v_drop=0.62, r_iref=9.2e3)
    for path, scale in (("i", 1.0), ("q", 1.1)):
        for magnitude in range(8):
            values[f"control_{path}{magnitude}"] = math.atanh(min(magnitude * scale, 7) / 8)
            values[f"phase_{path}{magnitude}"] = 6.0 * (7 - magnitude) / 7 if magnitude else 8.0
    values["control_i0"] = 0.001
    return values


def write_run(folder, values):
    """Files of a transistor run whose chain behaves exactly as the model with these values."""
    impedance = modelfit.model_impedance(values, SWEEP_HZ)
    s11 = (impedance - 50) / (impedance + 50)
    s22 = np.full(SWEEP_HZ.size, (values["r_out"] - 100) / (values["r_out"] + 100), complex)
    for k, (code_i, code_q) in enumerate(rfmeas.NOMINAL_CODES):
        s21 = np.array([modelfit.model_s21(values, frequency, code_i, code_q) for frequency in SWEEP_HZ])
        write_wrdata(folder / f"chain_{k}.txt", {"frequency": SWEEP_HZ, "S_1_1": s11, "S_2_1": s21, "S_2_2": s22})
    (folder / "chain_op.txt").write_text(f"v(vcc) = 3.3\nv(out_p) = {3.3 - values['v_drop']}\n"
                                         f"v(out_n) = {3.3 - values['v_drop']}\nv(iref) = {values['r_iref'] * 1e-4}\n")

    # Block law, with its own scale and an offset common to both signs
    for path in ("i", "q"):
        for k, code in enumerate(range(-7, 8)):
            gain = modelfit.weight(values, path, code) * np.exp(1j * math.radians(values[f"phase_{path}{abs(code)}"]))
            column = np.full(3, 0.3 * gain + (0.004j if code else 0), complex)
            if code == 0:
                column = np.full(3, 0.3 * math.tanh(values[f"control_{path}0"])
                                 * np.exp(1j * math.radians(values[f"phase_{path}0"])) + 0.004j)
            write_wrdata(folder / f"law_{path}_{k}.txt", {"frequency": np.array([59e9, 60e9, 61e9]), "S_2_1": column})

    # Source-referred noise of state 0
    centre = complex(modelfit.model_impedance(values, 60e9))
    source_noise = values["noise_in"] * abs((centre + 50) / centre)
    write_wrdata(folder / "noise_0.txt", {"frequency": np.array([60e9]), "inoise_spectrum": np.array([source_noise]),
                                          "onoise_spectrum": np.array([1e-8])})

    # Tones at the two levels through the input tanh
    time_s = np.arange(0, 0.5e-9, 0.25e-12)
    small_signal = abs(modelfit.model_s21(values, 60e9, 7, 0)) * 2
    for index, level in enumerate(model.LEVELS_DBM):
        emf = modelfit.emf_amplitude(level)
        amplitude = emf * abs(centre / (centre + 50))
        output = small_signal * emf * modelfit.tanh_gain(amplitude, values["v_compress"]) * np.sin(2 * np.pi * 60e9 * time_s)
        write_wrdata(folder / f"compression_{index}.txt",
                     {"time": time_s, "v(out_p)": 2.7 + output / 2, "v(out_n)": 2.7 - output / 2})


def test_fit_recovers_a_known_chain(tmp_path):
    values = truth()
    write_run(tmp_path, values)
    fitted, figures = model.fit(tmp_path)
    assert figures["path_fit_residual"] < 1e-5
    for name in ("r_in", "c_in", "r_out", "v_drop", "r_iref", "noise_in"):
        assert fitted[name] == pytest.approx(values[name], rel=1e-4), name

    # The code-0 feedthrough is rotated by the split, which is exact at 60 GHz only
    assert fitted["gain"] == pytest.approx(values["gain"], rel=1e-3)
    for name in ("amplitude_imbalance", "phase_imbalance"):
        assert fitted[name] == pytest.approx(values[name], abs=1e-3), name
    for name in ("delay_i", "delay_q", "tau_i", "tau_q"):
        assert fitted[name] == pytest.approx(values[name], abs=5e-15), name
    for path in ("i", "q"):
        for magnitude in range(1, 8):
            assert fitted[f"control_{path}{magnitude}"] == pytest.approx(values[f"control_{path}{magnitude}"],
                                                                          abs=1e-6)
            assert fitted[f"phase_{path}{magnitude}"] == pytest.approx(values[f"phase_{path}{magnitude}"], abs=1e-4)
    assert fitted["v_compress"] == pytest.approx(values["v_compress"], rel=2e-3)


def test_fit_fails_on_a_missing_state(tmp_path):
    write_run(tmp_path, truth())
    (tmp_path / "chain_11.txt").unlink()
    with pytest.raises(post.DataError):
        model.fit(tmp_path)


def test_fit_fails_on_a_garbled_law(tmp_path):
    write_run(tmp_path, truth())
    (tmp_path / "law_q_3.txt").write_text("frequency S_2_1 S_2_1\n6e10 0.1 nan?\n")
    with pytest.raises(post.DataError):
        model.fit(tmp_path)


def test_fit_names_a_parameter_out_of_range(tmp_path):
    values = truth()
    write_run(tmp_path, values)

    # An output that gains power has no positive resistance
    for k in range(16):
        path = tmp_path / f"chain_{k}.txt"
        columns = post.read_wrdata(path)
        write_wrdata(path, {"frequency": columns["frequency"].real, "S_1_1": columns["s_1_1"],
                            "S_2_1": columns["s_2_1"], "S_2_2": np.full(SWEEP_HZ.size, -1.5 + 0j)})
    with pytest.raises(modelfit.FitError, match="r_out"):
        model.fit(tmp_path)


def test_card_lists_every_parameter(tmp_path):
    values = modelfit.check(truth())
    model.write_card(tmp_path / "card.spice", values, "typical (tt, 3.3 V, 25 C)")
    text = (tmp_path / "card.spice").read_text()
    name, temperature = constellation.card_model(text)
    assert name == model.CARD_NAME
    assert temperature == 25
    assert text.count("\n+ ") == len(modelfit.RANGES)
    assert f"+ gain={values['gain']:.9g}" in text


def constellation_lines():
    lines = []
    for code in range(256):
        sign_i, magnitude_i, sign_q, magnitude_q = code >> 7, (code >> 4) & 7, (code >> 3) & 1, code & 7
        lines.append(f"{sign_i} {magnitude_i} {sign_q} {magnitude_q} {magnitude_i * 0.1} {-magnitude_q * 0.1}")
    return lines


def test_constellation_rows_carry_signed_codes():
    rows = constellation.read_rows("\n".join(constellation_lines()))
    assert len(rows) == 256
    negative = [row for row in rows if row["i_sign"] == 1 and row["code_i"] == -5 and row["code_q"] == 3]
    assert len(negative) == 1 and negative[0]["s21_real"] == pytest.approx(0.5)
    zeros = [row for row in rows if row["code_i"] == 0 and row["code_q"] == 0]
    assert len(zeros) == 4
    assert {(row["i_sign"], row["q_sign"]) for row in zeros} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_constellation_fails_on_a_missing_or_garbled_code():
    lines = constellation_lines()
    with pytest.raises(constellation.ConstellationError):
        constellation.read_rows("\n".join(lines[:-1]))
    lines[7] = "0 0 0 7 0.1"
    with pytest.raises(constellation.ConstellationError):
        constellation.read_rows("\n".join(lines))
    lines = constellation_lines()
    lines[9] = lines[8]
    with pytest.raises(constellation.ConstellationError):
        constellation.read_rows("\n".join(lines))


def test_card_without_a_rubiqa_model_fails():
    with pytest.raises(constellation.ConstellationError):
        constellation.card_model(".model other npn\n")
