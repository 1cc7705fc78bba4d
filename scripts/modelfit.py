"""Fit of the Verilog-A model to the transistor data."""

import math

import numpy as np
from scipy import optimize

import rfmeas

SOURCE_OHM = 50.0
LOAD_OHM = 100.0

# Full-scale steering of the DAC at magnitude 7, 7 / (2k + 7) with k = 0.5
FULL_SCALE = 7.0 / 8.0

# Series capacitance that stands for a short where the input is inductive
SHORT_FARAD = 1e-9

# Quadrature split of the model, exactly 90 degrees here
SPLIT_HZ = 60e9

MAGNITUDES = range(8)


class FitError(ValueError):
    """Raised when the data cannot give a parameter, or a parameter leaves its physical range."""


# Physical range of every parameter (SI units), and its unit
RANGES = {
    "r_in": (1.0, 1e3, "ohm"),
    "l_in": (0.0, 10e-9, "H"),
    "c_in": (1e-15, SHORT_FARAD, "F"),
    "noise_in": (1e-12, 1e-6, "V/sqrt(Hz)"),
    "v_compress": (1e-3, 10.0, "V"),
    "f_split": (10e9, 300e9, "Hz"),
    "phase_imbalance": (-45.0, 45.0, "deg"),
    "amplitude_imbalance": (-10.0, 10.0, "dB"),
    "delay_i": (0.0, 50e-12, "s"),
    "delay_q": (0.0, 50e-12, "s"),
    "tau_i": (0.0, 20e-12, "s"),
    "tau_q": (0.0, 20e-12, "s"),
    "gain": (1e-3, 100.0, "V/V"),
    "r_out": (1.0, 1e4, "ohm"),
    "v_drop": (0.0, 3.0, "V"),
    "r_iref": (1.0, 1e6, "ohm"),
}
for _path in ("i", "q"):
    for _magnitude in MAGNITUDES:
        RANGES[f"control_{_path}{_magnitude}"] = (0.0, 5.0, "1 (2 VT)")
        # Code 0 is what is left of the quad's balance, so its phase can take any value
        RANGES[f"phase_{_path}{_magnitude}"] = (-180.0, 180.0, "deg") if _magnitude == 0 else (-45.0, 45.0, "deg")


def check(parameters):
    """Refuse a parameter that is missing, not finite or outside its physical range, by name."""
    for name, (low, high, unit) in RANGES.items():
        if name not in parameters:
            raise FitError(f"parameter {name} is missing")
        value = parameters[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite ({value})")
        if not low <= value <= high:
            raise FitError(f"parameter {name} = {value:g} {unit} lies outside {low:g} to {high:g} {unit}")
    unknown = set(parameters) - set(RANGES)
    if unknown:
        raise FitError(f"unknown parameters {', '.join(sorted(unknown))}")
    return parameters


def input_impedance(reflection, z0=SOURCE_OHM, port="S11"):
    reflection = complex(reflection)
    if not np.isfinite(reflection) or abs(reflection) >= 1:
        raise FitError(f"{port} {reflection:.4g} gives no passive impedance")
    return z0 * (1 + reflection) / (1 - reflection)


def input_elements(impedance, frequency):
    """Series resistance and reactance element that give the impedance at one frequency."""
    omega = 2 * math.pi * frequency
    resistance, reactance = impedance.real, impedance.imag
    if resistance <= 0:
        raise FitError(f"input resistance {resistance:.4g} ohm is not positive")
    if reactance >= 0:
        return {"r_in": resistance, "l_in": reactance / omega, "c_in": SHORT_FARAD}
    return {"r_in": resistance, "l_in": 0.0, "c_in": -1.0 / (omega * reactance)}


def model_impedance(parameters, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return parameters["r_in"] + s * parameters["l_in"] + 1.0 / (s * parameters["c_in"])


def weight(parameters, path, code):
    """Signed gain of one code, as the model reads it: tanh of the control, negative for a negative code."""
    if not isinstance(code, int) or not -7 <= code <= 7:
        raise FitError(f"code {code!r} is not an integer from -7 to 7")
    return (-1.0 if code < 0 else 1.0) * math.tanh(parameters[f"control_{path}{abs(code)}"])


def insertion_phase(parameters, path, code):
    return parameters[f"phase_{path}{abs(code)}"]


def _allpass(s, tau):
    return (1 - s * tau) / (1 + s * tau)


def path_transfers(parameters, frequency, insertion_i=0.0, insertion_q=0.0):
    """S21 of the I and Q paths at unit weight, as the model gives them (arrays over frequency).

    insertion_i and insertion_q are the insertion phases of the codes (deg).
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    impedance = model_impedance(parameters, frequency)
    load_share = LOAD_OHM / (LOAD_OHM + parameters["r_out"])
    divider = impedance / (impedance + SOURCE_OHM) * 2 * math.sqrt(SOURCE_OHM / LOAD_OHM) * load_share

    split = math.tan(3 * math.pi / 8)
    omega_split = 2 * math.pi * parameters["f_split"]
    in_phase = _allpass(s, split / omega_split)
    quadrature = _allpass(s, 1 / (split * omega_split))
    lag_i, loss_i = filter_at_split(parameters, "i")
    lag_q, loss_q = filter_at_split(parameters, "q")
    phase_i = math.radians(insertion_i) + lag_i
    phase_q = math.radians(parameters["phase_imbalance"] + insertion_q) + lag_q
    rotated_i = in_phase * math.cos(phase_i) + quadrature * math.sin(phase_i)
    rotated_q = quadrature * math.cos(phase_q) - in_phase * math.sin(phase_q)

    path_i = rotated_i * _allpass(s, parameters["delay_i"] / 2) / (1 + s * parameters["tau_i"]) * loss_i
    path_q = rotated_q * _allpass(s, parameters["delay_q"] / 2) / (1 + s * parameters["tau_q"]) * loss_q
    scale = divider * parameters["gain"]
    return scale * path_i, scale * path_q * 10 ** (parameters["amplitude_imbalance"] / 20)


def filter_at_split(parameters, path):
    """Phase lag (rad) and inverse gain of a path's delay and pole at f_split, which the model takes out."""
    omega = 2 * math.pi * parameters["f_split"]
    delay, tau = parameters[f"delay_{path}"], parameters[f"tau_{path}"]
    return 2 * math.atan(omega * delay / 2) + math.atan(omega * tau), math.hypot(1.0, omega * tau)


def model_s21(parameters, frequency, code_i, code_q):
    transfer_i, _ = path_transfers(parameters, frequency, insertion_phase(parameters, "i", code_i), 0.0)
    _, transfer_q = path_transfers(parameters, frequency, 0.0, insertion_phase(parameters, "q", code_q))
    return weight(parameters, "i", code_i) * transfer_i + weight(parameters, "q", code_q) * transfer_q


def law_controls(gains_by_code, path):
    """Control and insertion phase of each magnitude from the gain of every code -7 to 7 at one frequency.

    The gain of magnitude m is half the difference of codes +m and -m against
    the full-scale gain, so that an offset common to both signs drops out.
    Code 0 keeps its own gain. Code 7 steers FULL_SCALE of the quad, and
    tanh(control) is the magnitude's fraction of it.
    """
    missing = [code for code in range(-7, 8) if code not in gains_by_code]
    if missing:
        raise FitError(f"the {path} law lacks codes {missing}")
    gains = {code: complex(value) for code, value in gains_by_code.items()}
    if not all(np.isfinite(value) for value in gains.values()):
        raise FitError(f"the {path} law holds a value that is not finite")
    full = (gains[7] - gains[-7]) / 2
    if abs(full) == 0:
        raise FitError(f"the {path} path has no full-scale gain")
    fitted = {}
    for magnitude in MAGNITUDES:
        if magnitude == 0:
            ratio = gains[0] / full
        else:
            ratio = (gains[magnitude] - gains[-magnitude]) / 2 / full
        steering = FULL_SCALE * abs(ratio)
        name = f"control_{path}{magnitude}"
        if not steering < 1:
            raise FitError(f"parameter {name}: steering {steering:.4g} needs a control beyond tanh's range")
        fitted[name] = float(math.atanh(steering))
        fitted[f"phase_{path}{magnitude}"] = float(np.degrees(np.angle(ratio)))
    return fitted


def axis_transfers(parameters, s21_by_code):
    """I and Q path transfers at unit weight from states of known code, by least squares.

    s21_by_code maps (code_i, code_q) to S21 over frequency. The weights of the
    codes come from the fitted law, so the zero-code feedthrough of the other
    path is accounted for.
    """
    if len(s21_by_code) < 2:
        raise FitError("the path transfers need at least two states")
    codes = list(s21_by_code)
    matrix = np.array([[weight(parameters, "i", i) * np.exp(1j * np.radians(insertion_phase(parameters, "i", i))),
                        weight(parameters, "q", q) * np.exp(1j * np.radians(insertion_phase(parameters, "q", q)))]
                       for i, q in codes])
    if np.linalg.matrix_rank(matrix) < 2:
        raise FitError("the states given do not separate the I and Q paths")
    values = np.array([np.asarray(s21_by_code[code], dtype=complex) for code in codes])
    if not np.all(np.isfinite(values)):
        raise FitError("an axis state holds a value that is not finite")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return solution[0], solution[1]


def fit_paths(parameters, frequency, transfer_i, transfer_q, centre_weight=3.0):
    """Gain, imbalance, delays and poles of the paths from their transfers at a few frequencies.

    Fits the complex ratio Q over I at every frequency, the centre one weighted
    most, and the gain of the I path at the centre. The absolute phase of the
    chain and its common slope over the band are not modelled, so only the
    difference of the two delays and of the two poles is seen, and the path
    with the smaller of each gets zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer_i = np.asarray(transfer_i, dtype=complex)
    transfer_q = np.asarray(transfer_q, dtype=complex)
    if frequency.size < 3 or transfer_i.shape != frequency.shape or transfer_q.shape != frequency.shape:
        raise FitError("the path fit needs both transfers at three frequencies or more")
    if not (np.all(np.isfinite(transfer_i)) and np.all(np.isfinite(transfer_q))) \
            or np.any(transfer_i == 0) or np.any(transfer_q == 0):
        raise FitError("a path transfer is zero or not finite")
    ratio = transfer_q / transfer_i
    centre = int(np.argmin(np.abs(frequency - parameters["f_split"])))
    weights = np.ones(frequency.size)
    weights[centre] = centre_weight

    # Times are in ps inside the search, since its finite differences step by at least 1e-8
    def trial(vector):
        gain_log, imbalance, phase, delay, tau = vector
        return dict(parameters, gain=math.exp(gain_log), amplitude_imbalance=imbalance, phase_imbalance=phase,
                    delay_i=max(-delay, 0.0) * 1e-12, delay_q=max(delay, 0.0) * 1e-12,
                    tau_i=max(-tau, 0.0) * 1e-12, tau_q=max(tau, 0.0) * 1e-12)

    def residuals(vector):
        model_i, model_q = path_transfers(trial(vector), frequency)
        error = np.log(model_q / model_i / ratio) * weights
        gain_error = math.log(abs(model_i[centre]) / abs(transfer_i[centre])) * centre_weight
        return np.concatenate([[gain_error], error.real, error.imag])

    start_parameters = dict(parameters, gain=1.0, amplitude_imbalance=0.0, phase_imbalance=0.0,
                            delay_i=0.0, delay_q=0.0, tau_i=0.0, tau_q=0.0)
    start_i, _ = path_transfers(start_parameters, frequency[centre])
    start = [math.log(abs(transfer_i[centre]) / abs(start_i)), 20 * math.log10(abs(ratio[centre])),
             float(rfmeas.wrap_deg(np.degrees(np.angle(ratio[centre])) - 90)), 0.0, 0.0]
    low = [-10.0, -10.0, -45.0, -50.0, -20.0]
    high = [10.0, 10.0, 45.0, 50.0, 20.0]
    start = np.clip(start, low, high)
    result = optimize.least_squares(residuals, start, bounds=(low, high), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the path fit did not converge: {result.message}")
    fitted = trial(result.x)
    keys = ("gain", "amplitude_imbalance", "phase_imbalance", "delay_i", "delay_q", "tau_i", "tau_q")
    return {key: float(fitted[key]) for key in keys}, float(np.sqrt(np.mean(result.fun ** 2)))


def input_noise(source_noise, impedance):
    """Noise density at the model's input that gives the source-referred noise (V/sqrt(Hz))."""
    source_noise = float(source_noise)
    if not math.isfinite(source_noise) or source_noise <= 0:
        raise FitError(f"source-referred noise {source_noise!r} is not positive")
    return source_noise * abs(impedance / (impedance + SOURCE_OHM))


def tanh_gain(amplitude, limit, points=512):
    """Fundamental gain of limit * tanh(x / limit) for a sine of the given amplitude."""
    angle = (np.arange(points) + 0.5) * 2 * np.pi / points
    output = limit * np.tanh(amplitude * np.sin(angle) / limit)
    return float(2 * np.mean(output * np.sin(angle)) / amplitude)


def fit_compression(amplitude_low, amplitude_high, compression_db):
    """Limit of the input tanh that compresses the gain at amplitude_high by compression_db against amplitude_low."""
    if not (0 < amplitude_low < amplitude_high) or not math.isfinite(amplitude_high):
        raise FitError("the compression fit needs two rising amplitudes")
    if not math.isfinite(compression_db) or compression_db <= 0:
        raise FitError(f"compression {compression_db!r} dB is not positive, so v_compress has no finite value")

    def error(log_limit):
        limit = math.exp(log_limit)
        return 20 * math.log10(tanh_gain(amplitude_low, limit) / tanh_gain(amplitude_high, limit)) - compression_db

    low, high = math.log(amplitude_high * 1e-3), math.log(amplitude_high * 1e3)
    if error(low) * error(high) > 0:
        raise FitError(f"parameter v_compress: no tanh limit gives {compression_db:.3g} dB of compression")
    return math.exp(optimize.brentq(error, low, high, xtol=1e-12))


def emf_amplitude(level_dbm, source_ohm=SOURCE_OHM):
    """Open-circuit amplitude of a source that delivers level_dbm into a matched load."""
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (level_dbm / 10))
