"""Phase shifter figures from simulated data."""

import numpy as np

STEP_DEG = 22.5
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0

# Nominal codes (I, Q), state k at k * 22.5 degrees
NOMINAL_CODES = [
    (7, 0), (6, 3), (5, 5), (3, 6), (0, 7), (-3, 6), (-5, 5), (-6, 3),
    (-7, 0), (-6, -3), (-5, -5), (-3, -6), (0, -7), (3, -6), (5, -5), (6, -3),
]


class MeasurementError(ValueError):
    """Raised when the data cannot give the figure asked for."""


def wrap_deg(angle):
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def _complex_states(s21, states=16):
    s21 = np.asarray(s21, dtype=complex)
    if s21.ndim == 1:
        s21 = s21[:, None]
    if s21.shape[0] != states:
        raise MeasurementError(f"expected {states} states, got {s21.shape[0]}")
    if not np.all(np.isfinite(s21)) or np.any(s21 == 0):
        raise MeasurementError("S21 holds a zero or a value that is not finite")
    return s21


def phase_errors_deg(s21):
    """Phase error of each state against k * 22.5 degrees, relative to state 0 (states x freqs)."""
    s21 = _complex_states(s21)
    relative = np.degrees(np.angle(s21 / s21[0]))
    ideal = STEP_DEG * np.arange(s21.shape[0])[:, None]
    return wrap_deg(relative - ideal)


def phase_rms_deg(s21):
    """RMS phase error of the states after the mean error is removed, worst over frequency."""
    errors = phase_errors_deg(s21)
    centred = errors - errors.mean(axis=0)
    return float(np.sqrt((centred ** 2).mean(axis=0)).max())


def gains_db(s21):
    return 20.0 * np.log10(np.abs(_complex_states(s21)))


def gain_rms_db(s21):
    """RMS of the state gains in dB about their mean (one frequency)."""
    gains = gains_db(s21)
    if gains.shape[1] != 1:
        raise MeasurementError("gain error is taken at one frequency")
    gains = gains[:, 0]
    return float(np.sqrt(((gains - gains.mean()) ** 2).mean()))


def gain_mean_db(s21):
    gains = gains_db(s21)
    if gains.shape[1] != 1:
        raise MeasurementError("mean gain is taken at one frequency")
    return float(gains.mean())


def worst_db(values):
    """Largest magnitude in dB of any entry (S11 over states and frequencies)."""
    values = np.abs(np.asarray(values, dtype=complex))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(20.0 * np.log10(max(values.max(), 1e-15)))


def noise_figure_db(input_noise_v, source_ohm=50.0):
    """Noise figure from the input-referred noise density (V/rtHz) of all but the source.

    The source resistor is noiseless in the deck, and its 290 K noise is added
    here, so the figure does not depend on the corner's temperature.
    """
    input_noise_v = np.asarray(input_noise_v, dtype=float)
    if input_noise_v.size == 0 or not np.all(np.isfinite(input_noise_v)) or np.any(input_noise_v <= 0):
        raise MeasurementError("input noise must be positive and finite")
    source_noise = 4.0 * BOLTZMANN * T0_KELVIN * source_ohm
    return 10.0 * np.log10(1.0 + input_noise_v ** 2 / source_noise)


def transducer_gain_db(output_per_emf, source_ohm, load_ohm):
    """Power into the load over the source's available power, from the output voltage per volt of EMF."""
    return float(10.0 * np.log10(abs(output_per_emf) ** 2 * 4.0 * source_ohm / load_ohm))


def tone(time, signal, frequency, start, stop):
    """Complex amplitude of one tone over a window cut to whole periods."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal differ in length or are empty")
    periods = np.floor((stop - start) * frequency)
    if periods < 1:
        raise MeasurementError("window shorter than one period")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data")
    grid = np.linspace(start, stop, int(periods) * 64, endpoint=False)
    sampled = np.interp(grid, time, signal)
    return 2.0 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def states_in_bins(phasors, amplitude_window_db=3.0):
    """States whose phase lies within half a step of k * 22.5 degrees and whose amplitude is near the mean."""
    phasors = _complex_states(phasors)[:, 0]
    errors = wrap_deg(np.degrees(np.angle(phasors / phasors[0])) - STEP_DEG * np.arange(16))
    amplitudes = 20.0 * np.log10(np.abs(phasors))
    phase_ok = np.abs(errors) <= STEP_DEG / 2
    amplitude_ok = np.abs(amplitudes - amplitudes.mean()) <= amplitude_window_db
    return int(np.count_nonzero(phase_ok & amplitude_ok))


def input_p1db(levels_dbm, gains_db_list):
    """Input 1 dB compression point from a rising power sweep.

    Returns (value, reached). The gain of the first level is the small-signal
    gain. Where compression is not reached, the highest level is returned as a
    lower bound with reached False.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db_list, dtype=float)
    if levels.size < 2 or levels.shape != gains.shape or not np.all(np.isfinite(gains)):
        raise MeasurementError("the sweep needs at least two finite levels")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("levels must rise")
    compression = gains[0] - gains
    past = np.nonzero(compression >= 1.0)[0]
    if past.size == 0:
        return float(levels[-1]), False
    index = past[0]
    low, high = compression[index - 1], compression[index]
    fraction = (1.0 - low) / (high - low)
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1])), True


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def phase_drift_deg(s21_cold, s21_hot):
    """Largest change of any state's phase relative to state 0 between two temperatures."""
    cold = _complex_states(s21_cold)
    hot = _complex_states(s21_hot)
    if cold.shape != hot.shape:
        raise MeasurementError("the two temperatures hold different sweeps")
    cold_relative = np.angle(cold / cold[0])
    hot_relative = np.angle(hot / hot[0])
    return float(np.abs(wrap_deg(np.degrees(hot_relative - cold_relative))).max())


def law_error_lsb(gains_by_code):
    """Worst deviation of |gain(m)| / |gain(7)| * 7 from m, in LSB, over the codes given.

    gains_by_code maps a signed code m to a complex gain. Negative codes are
    judged by their magnitude, since the sign only flips the phase.
    """
    if 7 not in gains_by_code:
        raise MeasurementError("the law needs code +7")
    full = abs(gains_by_code[7])
    if not np.isfinite(full) or full == 0:
        raise MeasurementError("full-scale gain is zero or not finite")
    errors = [abs(abs(gain) / full * 7 - abs(code)) for code, gain in gains_by_code.items()]
    return float(max(errors))


def law_phase_spread_deg(gains_by_code):
    """Spread of the insertion phase over code, with the sign's 180 degrees taken out."""
    phases = []
    reference = gains_by_code.get(7)
    if reference is None:
        raise MeasurementError("the law needs code +7")
    for code, gain in gains_by_code.items():
        if code == 0:
            continue
        relative = np.degrees(np.angle(gain / reference)) + (180.0 if code < 0 else 0.0)
        phases.append(float(wrap_deg(relative)))
    return float(max(phases) - min(phases))


def phase_agreement_deg(model, reference):
    """RMS difference of the state phases relative to state 0, model against reference, at one frequency."""
    model = _complex_states(model)
    reference = _complex_states(reference)
    if model.shape != reference.shape or model.shape[1] != 1:
        raise MeasurementError("the agreement is taken on the same states at one frequency")
    difference = wrap_deg(np.degrees(np.angle(model / model[0]) - np.angle(reference / reference[0])))
    return float(np.sqrt((difference ** 2).mean()))
