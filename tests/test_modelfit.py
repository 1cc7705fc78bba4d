import math

import numpy as np
import pytest

import modelfit
import rfmeas


def linear_law(path, phases=None, offset=0j, full=0.7):
    """Gain of every code of a path whose steering is m / 8, with an offset common to both signs."""
    phases = phases or [0.0] * 8
    gains = {}
    for code in range(-7, 8):
        magnitude = abs(code)
        value = full / modelfit.FULL_SCALE * magnitude / 8 * np.exp(1j * math.radians(phases[magnitude]))
        gains[code] = (-value if code < 0 else value) + offset
    gains[0] = offset
    return gains


def parameters(**changes):
    values = {"r_in": 50.0, "l_in": 0.0, "c_in": modelfit.SHORT_FARAD, "noise_in": 2e-9, "v_compress": 0.25,
              "f_split": 60e9, "phase_imbalance": 0.0, "amplitude_imbalance": 0.0, "delay_i": 0.0, "delay_q": 0.0,
              "tau_i": 0.0, "tau_q": 0.0, "gain": 2.0, "r_out": 100.0, "v_drop": 0.6, "r_iref": 9e3}
    for path in ("i", "q"):
        for magnitude in range(8):
            values[f"control_{path}{magnitude}"] = math.atanh(magnitude / 8)
            values[f"phase_{path}{magnitude}"] = 0.0
    values.update(changes)
    return values


def test_linear_law_gives_inverse_tanh_controls():
    fitted = modelfit.law_controls(linear_law("i"), "i")
    for magnitude in range(8):
        assert fitted[f"control_i{magnitude}"] == pytest.approx(math.atanh(magnitude / 8), abs=1e-9)
    assert fitted["control_i4"] == pytest.approx(0.5493, abs=1e-4)


def test_law_offset_common_to_both_signs_drops_out():
    fitted = modelfit.law_controls(linear_law("q", offset=0.02), "q")
    assert fitted["control_q3"] == pytest.approx(math.atanh(3 / 8), abs=1e-9)
    assert fitted["control_q0"] == pytest.approx(math.atanh(modelfit.FULL_SCALE * 0.02 / 0.7), abs=1e-9)


def test_law_insertion_phase_keeps_its_sign():
    phases = [0.0, 6.0, 5.0, -4.0, 3.0, 2.0, 1.0, 0.0]
    fitted = modelfit.law_controls(linear_law("i", phases=phases), "i")
    assert fitted["phase_i1"] == pytest.approx(6.0, abs=1e-9)
    assert fitted["phase_i3"] == pytest.approx(-4.0, abs=1e-9)
    assert fitted["phase_i7"] == pytest.approx(0.0, abs=1e-9)


def test_law_with_a_swapped_sign_reads_no_gain():
    gains = linear_law("i")
    gains[5], gains[-5] = gains[-5], gains[5]
    fitted = modelfit.law_controls(gains, "i")
    assert fitted["control_i5"] == pytest.approx(math.atanh(5 / 8), abs=1e-9)
    assert fitted["phase_i5"] == pytest.approx(180.0, abs=1e-9) or fitted["phase_i5"] == pytest.approx(-180.0)


def test_law_fails_on_a_missing_or_garbled_code():
    gains = linear_law("i")
    del gains[-3]
    with pytest.raises(modelfit.FitError, match="lacks codes"):
        modelfit.law_controls(gains, "i")
    gains = linear_law("i")
    gains[2] = complex("nan")
    with pytest.raises(modelfit.FitError, match="not finite"):
        modelfit.law_controls(gains, "i")


def test_law_beyond_tanh_range_names_the_parameter():
    gains = linear_law("i")
    gains[6], gains[-6] = 2 * gains[6], 2 * gains[-6]
    with pytest.raises(modelfit.FitError, match="control_i6"):
        modelfit.law_controls(gains, "i")


def test_input_elements_from_s11():
    omega = 2 * math.pi * 60e9
    inductive = modelfit.input_elements(modelfit.input_impedance((50 + 50j - 50) / (50 + 50j + 50)), 60e9)
    assert inductive["r_in"] == pytest.approx(50.0)
    assert inductive["l_in"] == pytest.approx(50 / omega)
    capacitive = modelfit.input_elements(modelfit.input_impedance((25 - 40j - 50) / (25 - 40j + 50)), 60e9)
    assert capacitive["r_in"] == pytest.approx(25.0)
    assert capacitive["l_in"] == 0
    assert capacitive["c_in"] == pytest.approx(1 / (omega * 40))


def test_input_impedance_refuses_an_active_or_garbled_s11():
    for s11 in (1.2, complex("nan")):
        with pytest.raises(modelfit.FitError):
            modelfit.input_impedance(s11)


def test_model_state_zero_is_half_the_emf_into_a_matched_load():
    # 50 ohm input, 100 ohm output: S21 = gain * tanh(control) / sqrt(2) * 1/2 at 60 GHz
    values = parameters()
    s21 = modelfit.model_s21(values, 60e9, 7, 0)
    assert abs(s21) == pytest.approx(2.0 * 7 / 8 / math.sqrt(2) / 2, rel=1e-6)
    quarter = modelfit.model_s21(values, 60e9, 0, 7) / s21
    assert np.degrees(np.angle(quarter)) == pytest.approx(90.0, abs=1e-9)
    assert modelfit.model_s21(values, 60e9, -7, 0) == pytest.approx(-s21)


def test_model_quadrature_holds_over_the_band():
    values = parameters()
    for frequency in (57e9, 64e9):
        ratio = modelfit.model_s21(values, frequency, 0, 7) / modelfit.model_s21(values, frequency, 7, 0)
        assert abs(ratio) == pytest.approx(1.0, abs=1e-12)
        assert np.degrees(np.angle(ratio)) == pytest.approx(90.0, abs=0.2)


def test_imbalance_and_insertion_phase_move_the_states():
    values = parameters(phase_imbalance=2.0, amplitude_imbalance=1.0, phase_q5=-3.0)
    ratio = modelfit.model_s21(values, 60e9, 0, 7) / modelfit.model_s21(values, 60e9, 7, 0)
    assert np.degrees(np.angle(ratio)) == pytest.approx(92.0, abs=1e-9)
    assert 20 * math.log10(abs(ratio)) == pytest.approx(1.0, abs=1e-9)
    rotated = modelfit.model_s21(values, 60e9, 0, 5) / modelfit.model_s21(values, 60e9, 0, 7)
    assert np.degrees(np.angle(rotated)) == pytest.approx(-3.0, abs=1e-9)


def axis_states(values, frequency):
    return {code: np.array([modelfit.model_s21(values, f, *code) for f in frequency])
            for code in ((7, 0), (0, 7), (-7, 0), (0, -7))}


def test_axis_transfers_recover_the_paths():
    values = parameters(control_q0=0.02, phase_imbalance=1.0)
    frequency = np.array([57e9, 60e9, 64e9])
    transfer_i, transfer_q = modelfit.axis_transfers(values, axis_states(values, frequency))
    expected_i, expected_q = modelfit.path_transfers(values, frequency)
    assert transfer_i == pytest.approx(expected_i, rel=1e-9)
    assert transfer_q == pytest.approx(expected_q, rel=1e-9)


def test_axis_transfers_need_both_paths():
    values = parameters()
    states = axis_states(values, [60e9])
    with pytest.raises(modelfit.FitError, match="separate"):
        modelfit.axis_transfers(values, {(7, 0): states[(7, 0)], (-7, 0): states[(-7, 0)]})


@pytest.mark.parametrize("changes", [
    {"amplitude_imbalance": 0.9, "phase_imbalance": -1.5, "delay_q": 1.0e-12, "tau_i": 0.5e-12, "gain": 2.5},
    {"amplitude_imbalance": -0.7, "phase_imbalance": 2.0, "delay_i": 2.0e-12, "tau_q": 1.5e-12, "gain": 1.2},
])
def test_path_fit_recovers_known_paths(changes):
    truth = parameters(**changes)
    frequency = np.array([57e9, 60e9, 64e9])
    transfer_i, transfer_q = modelfit.path_transfers(truth, frequency)
    fitted, residual = modelfit.fit_paths(parameters(), frequency, transfer_i, transfer_q)
    assert residual < 1e-6
    for name in ("gain", "amplitude_imbalance", "phase_imbalance"):
        assert fitted[name] == pytest.approx(truth[name], abs=1e-4)
    for name in ("delay_i", "delay_q", "tau_i", "tau_q"):
        assert fitted[name] == pytest.approx(truth[name], abs=2e-15)


def test_path_fit_fails_on_too_few_or_garbled_points():
    frequency = np.array([57e9, 60e9, 64e9])
    transfer_i, transfer_q = modelfit.path_transfers(parameters(), frequency)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_paths(parameters(), frequency[:2], transfer_i[:2], transfer_q[:2])
    transfer_q[1] = np.nan
    with pytest.raises(modelfit.FitError):
        modelfit.fit_paths(parameters(), frequency, transfer_i, transfer_q)


def test_tanh_gain_limits():
    assert modelfit.tanh_gain(1e-6, 1.0) == pytest.approx(1.0, abs=1e-9)
    # A hard limiter passes 4 / pi of its limit at the fundamental
    assert modelfit.tanh_gain(1000.0, 1.0) == pytest.approx(4 / (math.pi * 1000), rel=2e-3)


def test_compression_fit_recovers_the_limit():
    low, high, limit = 0.01, 0.4, 0.25
    compression = 20 * math.log10(modelfit.tanh_gain(low, limit) / modelfit.tanh_gain(high, limit))
    assert compression > 0.5
    assert modelfit.fit_compression(low, high, compression) == pytest.approx(limit, rel=1e-6)
    assert modelfit.fit_compression(low, high, 2 * compression) < 0.8 * limit


def test_compression_fit_refuses_no_compression_or_falling_levels():
    with pytest.raises(modelfit.FitError, match="v_compress"):
        modelfit.fit_compression(0.01, 0.4, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_compression(0.4, 0.01, 1.0)


def test_input_noise_is_referred_through_the_input_divider():
    assert modelfit.input_noise(4e-9, 50.0) == pytest.approx(2e-9)
    assert modelfit.input_noise(4e-9, 150.0) == pytest.approx(3e-9)
    with pytest.raises(modelfit.FitError):
        modelfit.input_noise(float("nan"), 50.0)


def test_emf_amplitude_of_zero_dbm():
    # 1 mW into 50 ohm is 0.316 V peak, from an EMF of twice that
    assert modelfit.emf_amplitude(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3))


def test_check_names_the_parameter_out_of_range():
    assert modelfit.check(parameters()) is not None
    with pytest.raises(modelfit.FitError, match="tau_q"):
        modelfit.check(parameters(tau_q=-1e-12))
    with pytest.raises(modelfit.FitError, match="gain"):
        modelfit.check(parameters(gain=float("inf")))
    values = parameters()
    del values["noise_in"]
    with pytest.raises(modelfit.FitError, match="noise_in"):
        modelfit.check(values)


def test_phase_agreement_ignores_a_common_phase():
    codes = np.array(rfmeas.NOMINAL_CODES, float)
    reference = ((codes[:, 0] + 1j * codes[:, 1]) / 7)[:, None]
    assert rfmeas.phase_agreement_deg(reference * np.exp(0.7j), reference) == pytest.approx(0.0, abs=1e-9)


def test_phase_agreement_of_one_state_off_by_four_degrees():
    codes = np.array(rfmeas.NOMINAL_CODES, float)
    reference = ((codes[:, 0] + 1j * codes[:, 1]) / 7)[:, None]
    model = reference.copy()
    model[5] *= np.exp(1j * math.radians(4.0))
    assert rfmeas.phase_agreement_deg(model, reference) == pytest.approx(1.0, abs=1e-9)
    assert rfmeas.phase_agreement_deg(reference, model) == pytest.approx(1.0, abs=1e-9)
    # A mirrored constellation (Q sign swapped) disagrees by far more
    assert rfmeas.phase_agreement_deg(np.conj(reference), reference) > 90


def test_phase_agreement_fails_on_unequal_or_garbled_states():
    codes = np.array(rfmeas.NOMINAL_CODES, float)
    reference = ((codes[:, 0] + 1j * codes[:, 1]) / 7)[:, None]
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.phase_agreement_deg(reference[:15], reference)
    garbled = reference.copy()
    garbled[3] = np.nan
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.phase_agreement_deg(garbled, reference)


def test_imbalance_and_gain_hold_at_60ghz_whatever_the_filters():
    plain = parameters(phase_imbalance=2.0, amplitude_imbalance=1.0)
    filtered = parameters(phase_imbalance=2.0, amplitude_imbalance=1.0, delay_q=1.5e-12, tau_i=2e-12, tau_q=0.5e-12)
    for code in ((7, 0), (0, 7), (3, -6)):
        assert modelfit.model_s21(filtered, 60e9, *code) / modelfit.model_s21(plain, 60e9, *code) == \
            pytest.approx(modelfit.model_s21(filtered, 60e9, 7, 0) / modelfit.model_s21(plain, 60e9, 7, 0))
    assert abs(modelfit.model_s21(filtered, 60e9, 7, 0)) == pytest.approx(abs(modelfit.model_s21(plain, 60e9, 7, 0)))
    # Off 60 GHz the filters do act
    ratio = modelfit.model_s21(filtered, 64e9, 0, 7) / modelfit.model_s21(filtered, 64e9, 7, 0)
    assert abs(np.degrees(np.angle(ratio)) - 92.0) > 0.5
