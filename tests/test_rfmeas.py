import numpy as np
import pytest

import rfmeas


def ideal_states(phase_offsets_deg=None, gains_db=None, frequencies=1):
    """16 states at k * 22.5 degrees with optional errors, repeated over frequency."""
    offsets = np.zeros(16) if phase_offsets_deg is None else np.asarray(phase_offsets_deg, float)
    gains = np.zeros(16) if gains_db is None else np.asarray(gains_db, float)
    angles = np.radians(22.5 * np.arange(16) + offsets)
    values = 10 ** (gains / 20) * np.exp(1j * angles)
    return np.repeat(values[:, None], frequencies, axis=1)


def test_phase_rms_of_ideal_states_is_zero():
    assert rfmeas.phase_rms_deg(ideal_states(frequencies=3)) == pytest.approx(0, abs=1e-9)


def test_phase_rms_known_answer():
    # errors of +4 and -4 degrees alternately: mean 0, rms 4
    errors = np.array([4.0, -4.0] * 8)
    assert rfmeas.phase_rms_deg(ideal_states(errors)) == pytest.approx(4.0, abs=1e-9)


def test_phase_rms_removes_the_mean_error():
    assert rfmeas.phase_rms_deg(ideal_states(np.full(16, 10.0) * (np.arange(16) > 0))) == pytest.approx(
        np.sqrt(15 / 16 * 100 - (15 / 16 * 10) ** 2), abs=1e-9)


def test_phase_rms_catches_a_reversed_rotation():
    reversed_states = np.conj(ideal_states())
    assert rfmeas.phase_rms_deg(reversed_states) > 50


def test_phase_rms_takes_the_worst_frequency_in_either_order():
    good = ideal_states([1.0, -1.0] * 8)
    bad = ideal_states([6.0, -6.0] * 8)
    assert rfmeas.phase_rms_deg(np.hstack([good, bad])) == pytest.approx(6.0)
    assert rfmeas.phase_rms_deg(np.hstack([bad, good])) == pytest.approx(6.0)


def test_nominal_codes_give_the_quantisation_of_the_plan():
    codes = np.array(rfmeas.NOMINAL_CODES, float)
    states = (codes[:, 0] + 1j * codes[:, 1])[:, None]
    assert rfmeas.phase_rms_deg(states) == pytest.approx(2.87, abs=0.01)
    assert rfmeas.gain_rms_db(states) == pytest.approx(0.21, abs=0.01)


def test_gain_figures_known_answer():
    gains = np.array([1.0, -1.0] * 8) - 6.0
    states = ideal_states(gains_db=gains)
    assert rfmeas.gain_rms_db(states) == pytest.approx(1.0)
    assert rfmeas.gain_mean_db(states) == pytest.approx(-6.0)


def test_gain_figures_refuse_several_frequencies():
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.gain_rms_db(ideal_states(frequencies=2))


def test_states_must_number_sixteen_and_be_finite():
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.phase_rms_deg(ideal_states()[:15])
    broken = ideal_states()
    broken[3, 0] = np.nan
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.phase_rms_deg(broken)


def test_worst_db_picks_the_largest_in_either_order():
    assert rfmeas.worst_db([0.1, 0.5]) == pytest.approx(20 * np.log10(0.5))
    assert rfmeas.worst_db([0.5, 0.1]) == pytest.approx(20 * np.log10(0.5))
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.worst_db([])


def test_noise_figure_known_answer_and_factor_of_two():
    source_noise = np.sqrt(4 * rfmeas.BOLTZMANN * 290 * 50)
    # added noise equal to the source's own: F = 2, 3.01 dB
    assert rfmeas.noise_figure_db(source_noise) == pytest.approx(3.0103, abs=1e-3)
    # twice that noise power reads 4.77 dB, well away from the right answer
    assert rfmeas.noise_figure_db(source_noise * np.sqrt(2)) == pytest.approx(4.7712, abs=1e-3)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.noise_figure_db(0.0)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.noise_figure_db(np.nan)


def test_transducer_gain_of_a_matched_divider():
    # 50 ohm source into a 50 ohm load: half the EMF, all the available power
    assert rfmeas.transducer_gain_db(0.5, 50, 50) == pytest.approx(0.0, abs=1e-12)
    assert rfmeas.transducer_gain_db(0.25, 50, 50) == pytest.approx(-6.0206, abs=1e-4)


def test_tone_reads_amplitude_and_phase():
    time = np.linspace(0, 2e-9, 8001)
    signal = 0.3 * np.cos(2 * np.pi * 60e9 * time - np.radians(40))
    phasor = rfmeas.tone(time, signal, 60e9, 1e-9, 2e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-40, abs=0.1)


def test_tone_refuses_a_window_outside_the_data():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.tone(time, np.zeros_like(time), 60e9, 0.5e-9, 1.5e-9)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.tone(time, np.zeros(5), 60e9, 0, 1e-9)


def test_states_in_bins():
    states = ideal_states()[:, 0]
    assert rfmeas.states_in_bins(states) == 16
    shifted = ideal_states(np.where(np.arange(16) == 5, 12.0, 0.0))[:, 0]
    assert rfmeas.states_in_bins(shifted) == 15
    weak = ideal_states(gains_db=np.where(np.arange(16) == 9, -4.0, 0.0))[:, 0]
    assert rfmeas.states_in_bins(weak) == 15
    assert rfmeas.states_in_bins(np.conj(states)) < 4


def test_p1db_interpolates_the_first_crossing():
    levels = [-30, -29, -28, -27]
    gains = [10.0, 9.9, 9.5, 8.5]
    value, reached = rfmeas.input_p1db(levels, gains)
    assert reached
    assert value == pytest.approx(-27.5)


def test_p1db_without_compression_is_a_lower_bound():
    value, reached = rfmeas.input_p1db([-30, -20, -10, -5], [10, 10, 9.8, 9.5])
    assert (value, reached) == (-5, False)


def test_p1db_refuses_a_falling_or_short_sweep():
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.input_p1db([-20, -30], [10, 9])
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.input_p1db([-30], [10])


def test_mu_of_a_matched_amplifier_and_a_reflecting_one():
    # matched both sides: mu = 1 / |S12 S21|
    assert rfmeas.mu_factor(0, 0.1, 2, 0) == pytest.approx(5.0)
    assert rfmeas.mu_factor(0, 0.5, 4, 0) == pytest.approx(0.5)
    # |S11| > 1 is unstable whatever else
    assert rfmeas.mu_factor(1.2, 0.1, 2, 0.1) < 1


def test_phase_drift_picks_the_worst_state_in_either_order():
    cold = ideal_states()
    hot = ideal_states(np.where(np.arange(16) == 3, 2.0, 0.0) + np.where(np.arange(16) == 7, -5.0, 0.0))
    assert rfmeas.phase_drift_deg(cold, hot) == pytest.approx(5.0)
    assert rfmeas.phase_drift_deg(hot, cold) == pytest.approx(5.0)


def test_law_error_known_answer_and_sign():
    gains = {code: code / 7 * (1 + 0j) for code in range(-7, 8)}
    assert rfmeas.law_error_lsb(gains) == pytest.approx(0.0, abs=1e-12)
    gains[3] = 3.5 / 7
    assert rfmeas.law_error_lsb(gains) == pytest.approx(0.5)
    gains[-2] = -1.0 / 7
    assert rfmeas.law_error_lsb(gains) == pytest.approx(1.0)
    with pytest.raises(rfmeas.MeasurementError):
        rfmeas.law_error_lsb({0: 0j})


def test_law_phase_spread_takes_out_the_sign():
    gains = {code: code / 7 * np.exp(1j * np.radians(2.0 * abs(code))) for code in range(-7, 8)}
    assert rfmeas.law_phase_spread_deg(gains) == pytest.approx(12.0)
