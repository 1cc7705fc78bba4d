"""Model testbench: fit to the transistors and comparison."""

import argparse
import concurrent.futures
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import modelfit
import netlist
import post
import rfmeas
import seed

STATES = 16
CODES = range(-7, 8)
FIT_HZ = (57e9, 60e9, 64e9)
CENTRE_HZ = 60e9
SWEEP = "lin 8 57G 64G"
LEVELS_DBM = (-30.0, -5.0)
WINDOW_S = (0.2e-9, 0.5e-9)
REFERENCE_A = 100e-6
# Transistor decks run side by side: three runs hold the longest deck's time,
# and each ngspice run keeps its one thread
JOBS = 3
CARD_NAME = "rubiqa_fit"
PORTS = ["vport_in rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport_out out_p out_n dc 0 ac 0 portnum 2 z0 100"]

# Printed name and scale of each parameter, for figures in customary units
PRINTED = {
    "r_in": ("r_in_ohm", 1.0), "l_in": ("l_in_ph", 1e12), "c_in": ("c_in_ff", 1e15),
    "noise_in": ("noise_in_nv_rthz", 1e9), "v_compress": ("v_compress_v", 1.0), "f_split": ("f_split_ghz", 1e-9),
    "phase_imbalance": ("phase_imbalance_deg", 1.0), "amplitude_imbalance": ("amplitude_imbalance_db", 1.0),
    "delay_i": ("delay_i_ps", 1e12), "delay_q": ("delay_q_ps", 1e12), "tau_i": ("tau_i_ps", 1e12),
    "tau_q": ("tau_q_ps", 1e12), "gain": ("gain_vv", 1.0), "r_out": ("r_out_ohm", 1.0), "v_drop": ("v_drop_v", 1.0),
    "r_iref": ("r_iref_kohm", 1e-3),
}
PRINTED.update({f"phase_{path}{magnitude}": (f"phase_{path}{magnitude}_deg", 1.0)
                for path in ("i", "q") for magnitude in range(8)})


class RunError(RuntimeError):
    """Raised when a simulation fails or leaves no data."""


def deck(title, header, cells, body, control):
    lines = [title]
    if header:
        lines += [f".include {header}"]
    if cells:
        lines += [f".include {cells}"]
    lines += body + [".control", "set wr_singlescale", "set wr_vecnames"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_sources(root):
    return [f".include {root}/benches/fixture.spice", f".include {root}/benches/codes_dc.spice",
            "vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u"]


def states_loop(root, body, seeded=True):
    """Control lines that run body in each nominal state."""
    lines = ["let k = 0", f"while k < {STATES}"]
    if seeded:
        lines += [f".include {root}/benches/seed.ctl"]
    lines += [f".include {root}/benches/state.ctl"] + body + ["let k = k + 1", "end"]
    return lines


def chain_deck(root, header, cells):
    """S-parameters of the 16 nominal states, and the bias of state 0."""
    body = ["if k eq 0", "  op", "  print v(vcc) v(out_p) v(out_n) v(iref) > chain_op.txt", "end",
            f"sp {SWEEP}", 'set state = "$&k"', "wrdata chain_{$state}.txt S_1_1 S_2_1 S_2_2"]
    return deck("Rubiqa chain for the model fit", header, cells,
                chain_sources(root) + PORTS, states_loop(root, body))


def law_deck(root, header, cells, path):
    """60 GHz gain of every code of one path in the chain, the other path at code 0.

    Each code starts from its own seed (seed.law_index). The chain is used
    rather than the interpolator block, because the block's law, driven from a
    100 ohm port, put the model 0.68 deg from the chain at typical and the
    chain's own law 0.26 deg.
    """
    other = "q" if path == "i" else "i"
    control = ["let k = 0", f"while k < {len(CODES)}", f"let code_{path} = k - 7", f"let code_{other} = 0",
               f".include {root}/build/benches/seed_corner.ctl", f"let seed_index = k + {seed.law_index(path, CODES[0])}",
               'set seed = "$&seed_index"', "alterparam seed_state = $seed", "reset", f".include {root}/benches/code.ctl",
               "sp lin 1 60G 60G", 'set code = "$&k"', f"wrdata law_{path}_{{$code}}.txt S_2_1",
               "let k = k + 1", "end"]
    return deck(f"Rubiqa {path.upper()} gain law for the model fit", header, cells,
                chain_sources(root) + [f".include {root}/build/benches/nodeset_law.spice"] + PORTS, control)


def noise_body():
    """Noiseless source and load; the source's own noise at 290 K is added in the figure."""
    return ["vsource source 0 dc 0 ac 1", "rsource source rf_in 50 noisy=0", "rload out_p out_n 100 noisy=0"]


def noise_deck(root, header, cells):
    body = chain_sources(root) + noise_body() + ["* KLU breaks .noise", ".option sparse"]
    control = ["let k = 0", f".include {root}/benches/seed.ctl", f".include {root}/benches/state.ctl",
               "noise v(out_p,out_n) vsource lin 1 60G 60G", "wrdata noise_0.txt inoise_spectrum onoise_spectrum"]
    return deck("Rubiqa noise of state 0 for the model fit", header, cells, body, control)


def compression_body():
    return [".param amplitude = 10m", "vsource source 0 dc 0 sin(0 {amplitude} 60G 0)",
            "rsource source rf_in 50", "rload out_p out_n 100"]


def compression_control(root, seeded, prefix):
    """A 0.5 ns tone at each level in state 0, from a reset operating point, on the p1db testbench's fixed step."""
    levels = " ".join(f"({level:g})" for level in LEVELS_DBM)
    lines = ["let code_i = 7", "let code_q = 0"]
    if seeded:
        lines += [f".include {root}/build/benches/seed_corner.ctl"]
    lines += [f"compose levels values {levels}", "let index = 0", f"while index < {len(LEVELS_DBM)}",
              "let level = levels[index]", "let amplitude = sqrt(8 * 50 * 1e-3 * 10^(level / 10))",
              "alterparam amplitude = $&amplitude", "reset", f".include {root}/benches/code.ctl",
              "tran 0.25p 0.5n 0 0.25p", 'set run = "$&index"', f"wrdata {prefix}_{{$run}}.txt v(out_p) v(out_n)",
              "let index = index + 1", "end"]
    return lines


def compression_deck(root, header, cells):
    return deck("Rubiqa compression of state 0 for the model fit", header, cells,
                chain_sources(root) + compression_body(), compression_control(root, True, "compression"))


def transistor_runs(root, header, cells):
    """{deck name: (text, expected files)} of the transistor characterisation, the longest first."""
    law = {path: (law_deck(root, header, cells, path), [f"law_{path}_{k}.txt" for k in range(len(CODES))])
           for path in ("i", "q")}
    return {"law_i.sp": law["i"],
            "compression.sp": (compression_deck(root, header, cells),
                               [f"compression_{index}.txt" for index in range(len(LEVELS_DBM))]),
            "law_q.sp": law["q"],
            "chain.sp": (chain_deck(root, header, cells), ["chain_op.txt"] + [f"chain_{k}.txt" for k in range(STATES)]),
            "noise.sp": (noise_deck(root, header, cells), ["noise_0.txt"])}


def model_instance(root, card):
    return [f".include {card}", f".include {root}/benches/code_drivers.spice", f".include {root}/benches/codes_dc.spice",
            "vsupply vcc 0 dc {vdd}", "iref_bench vcc iref dc 100u",
            f"ndut rf_in out_p out_n vcc 0 iref i_sign i_mag2 i_mag1 i_mag0 q_sign q_mag2 q_mag1 q_mag0 {CARD_NAME}"]


def model_decks(root, header, osdi, card):
    """The model's own S-parameter, noise and compression decks, as the transistors' were run."""
    load = ["* Load the compiled model before the netlist is read", ".control", f"pre_osdi {osdi}", ".endc"]
    sparameters = deck("Rubiqa model S-parameters", header, None,
                       load + model_instance(root, card) + PORTS,
                       states_loop(root, [f"sp {SWEEP}", 'set state = "$&k"',
                                          "wrdata model_{$state}.txt S_1_1 S_2_1"], seeded=False))
    noise = deck("Rubiqa model noise of state 0", header, None,
                 load + model_instance(root, card) + noise_body() + [".option sparse"],
                 ["let k = 0", f".include {root}/benches/state.ctl", "noise v(out_p,out_n) vsource lin 1 60G 60G",
                  "wrdata model_noise_0.txt inoise_spectrum onoise_spectrum"])
    compression = deck("Rubiqa model compression of state 0", header, None,
                       load + model_instance(root, card) + compression_body(),
                       compression_control(root, False, "model_compression"))
    return {"model_sparam.sp": sparameters, "model_noise.sp": noise, "model_compression.sp": compression}


def simulate(folder, name, text, root, expected):
    """Run one deck with ngspice in the folder; fail if it errs or leaves any expected file out."""
    reason, seconds = netlist.run_deck(folder, name, text, root, expected, timeout=1800)
    if reason:
        raise RunError(reason)
    print(f"model: {name} took {seconds:.1f} s")


def read_states(folder, prefix):
    frequency, data = post._sweeps(folder, prefix + "_{k}.txt", STATES, ("s_2_1", "s_1_1"))
    return frequency, data["s_2_1"], data["s_1_1"]


def read_law(folder, path):
    frequency, data = post._sweeps(folder, f"law_{path}_{{k}}.txt", len(CODES), ("s_2_1",))
    return dict(zip(CODES, post._at(frequency, data["s_2_1"], CENTRE_HZ)))


def read_tone_gains(folder, prefix):
    """Gain in dB of state 0 at each level, from the tone over the measuring window."""
    gains = []
    for index, level in enumerate(LEVELS_DBM):
        path = Path(folder) / f"{prefix}_{index}.txt"
        columns = post.read_wrdata(path)
        time_s = post._column(columns, "time", path).real
        output = post._column(columns, "v(out_p)", path).real - post._column(columns, "v(out_n)", path).real
        amplitude = abs(rfmeas.tone(time_s, output, CENTRE_HZ, *WINDOW_S))
        gains.append(20 * math.log10(amplitude / modelfit.emf_amplitude(level)))
    return gains


def read_noise(folder, name):
    frequency, data = post._sweeps(folder, name + "_{k}.txt", 1, ("inoise_spectrum",))
    return float(abs(data["inoise_spectrum"][0, 0]))


def fit(folder):
    """Every model parameter from the transistor runs in the folder."""
    frequency, s21, s11 = read_states(folder, "chain")
    path = Path(folder) / "chain_0.txt"
    s22 = post._column(post.read_wrdata(path), "s_2_2", path)
    index = int(np.argmin(np.abs(frequency - CENTRE_HZ)))
    parameters = {"f_split": modelfit.SPLIT_HZ}

    # Input and output impedance at 60 GHz
    impedance = modelfit.input_impedance(np.mean(s11[:, index]))
    parameters.update(modelfit.input_elements(impedance, CENTRE_HZ))
    output_admittance = 1 / modelfit.input_impedance(s22[index], z0=modelfit.LOAD_OHM, port="parameter r_out: S22")
    if output_admittance.real <= 0:
        raise modelfit.FitError("parameter r_out: the output has no positive resistance")
    parameters["r_out"] = float(1 / output_admittance.real)

    # Bias of state 0
    bias = netlist.read_operating_point((Path(folder) / "chain_op.txt").read_text())
    parameters["v_drop"] = bias["v(vcc)"] - (bias["v(out_p)"] + bias["v(out_n)"]) / 2
    parameters["r_iref"] = bias["v(iref)"] / REFERENCE_A

    # Law of each path
    for path_name in ("i", "q"):
        parameters.update(modelfit.law_controls(read_law(folder, path_name), path_name))

    # Paths from the four axis states at 57, 60 and 64 GHz
    columns = [int(np.argmin(np.abs(frequency - target))) for target in FIT_HZ]
    axis = {rfmeas.NOMINAL_CODES[k]: s21[k, columns] for k in (0, 4, 8, 12)}
    transfer_i, transfer_q = modelfit.axis_transfers(parameters, axis)
    paths, residual = modelfit.fit_paths(parameters, frequency[columns],
                                         transfer_i, transfer_q)
    parameters.update(paths)

    # Noise and compression of state 0
    parameters["noise_in"] = modelfit.input_noise(read_noise(folder, "noise"), impedance)
    gains = read_tone_gains(folder, "compression")
    divider = abs(impedance / (impedance + modelfit.SOURCE_OHM))
    amplitudes = [modelfit.emf_amplitude(level) * divider for level in LEVELS_DBM]
    parameters["v_compress"] = modelfit.fit_compression(amplitudes[0], amplitudes[1], gains[0] - gains[1])
    return modelfit.check({name: float(value) for name, value in parameters.items()}), \
        {"path_fit_residual": residual, "transistor_compression_db": gains[0] - gains[1]}


def write_card(path, parameters, corner):
    lines = [f"* Rubiqa model card, fitted at {corner}", f".model {CARD_NAME} rubiqa"]
    lines += [f"+ {name}={value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_json(path, parameters, corner, figures):
    table = {name: {"value": value, "unit": modelfit.RANGES[name][2]} for name, value in parameters.items()}
    Path(path).write_text(json.dumps({"corner": corner, "parameters": table, "figures": figures}, indent=2) + "\n")


def compare(folder, transistor_s21, transistor_frequency):
    """Agreement of the model's 16 states with the transistors' at 57, 60 and 64 GHz."""
    model_frequency, model_s21, _ = read_states(folder, "model")
    figures = {}
    for target, name in ((60e9, "phase_agreement_deg"), (57e9, "phase_agreement_57ghz_deg"),
                         (64e9, "phase_agreement_64ghz_deg")):
        model = post._at(model_frequency, model_s21, target)
        transistors = post._at(transistor_frequency, transistor_s21, target)
        figures[name] = rfmeas.phase_agreement_deg(model, transistors)
    model = post._at(model_frequency, model_s21, CENTRE_HZ)
    transistors = post._at(transistor_frequency, transistor_s21, CENTRE_HZ)
    figures["model_phase_error_deg"] = rfmeas.phase_rms_deg(model)
    figures["transistor_phase_error_60ghz_deg"] = rfmeas.phase_rms_deg(transistors)
    figures["model_gain_mean_db"] = rfmeas.gain_mean_db(model)
    figures["transistor_gain_mean_db"] = rfmeas.gain_mean_db(transistors)
    figures["gain_agreement_db"] = float(np.sqrt(np.mean((rfmeas.gains_db(model) - rfmeas.gains_db(transistors)) ** 2)))
    return figures, model, transistors


def write_states(path, model, transistors):
    lines = ["state,code_i,code_q,transistor_gain_db,transistor_phase_deg,model_gain_db,model_phase_deg"]
    for k, (code_i, code_q) in enumerate(rfmeas.NOMINAL_CODES):
        values = [20 * math.log10(abs(transistors[k])), float(np.degrees(np.angle(transistors[k] / transistors[0]))),
                  20 * math.log10(abs(model[k])), float(np.degrees(np.angle(model[k] / model[0])))]
        lines.append(f"{k},{code_i},{code_q}," + ",".join(f"{value:.4f}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project folder")
    parser.add_argument("--osdi", default="build/model/rubiqa.osdi", help="compiled model")
    parser.add_argument("--fit-only", action="store_true", help="fit from the transistor data already in the folder")
    parser.add_argument("--jobs", type=int, default=JOBS, help="transistor decks run at once")
    args = parser.parse_args(argv)
    started = time.monotonic()
    root = Path(args.root).resolve()
    osdi = (root / args.osdi).resolve()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except KeyError as error:
        print(f"model: {error.args[0]} is not set", file=sys.stderr)
        return 1
    description = f"{corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, {os.environ.get('SIGNOFF_VDD', '?')} V, " \
                  f"{os.environ.get('SIGNOFF_TEMP', '?')} C)"
    if not osdi.is_file():
        print(f"model: {osdi} is missing (make model)", file=sys.stderr)
        return 1

    try:
        # Characterise the transistors
        if not args.fit_only:
            print(f"model: characterising the transistors at {description}")
            runs = transistor_runs(root, header, cells)
            with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                futures = [pool.submit(simulate, folder, name, text, root, expected)
                           for name, (text, expected) in runs.items()]
                # Every run ends before the first failure is raised
                concurrent.futures.wait(futures)
                for future in futures:
                    future.result()

        # Fit and write the card
        print("model: fitting")
        parameters, fit_figures = fit(folder)
        card = Path(folder) / "rubiqa_card.spice"
        write_card(card, parameters, description)

        # Run the model as the transistors were run
        print("model: simulating the model")
        for name, text in model_decks(root, header, osdi, card).items():
            expected = {"model_sparam.sp": [f"model_{k}.txt" for k in range(STATES)],
                        "model_noise.sp": ["model_noise_0.txt"],
                        "model_compression.sp": [f"model_compression_{index}.txt" for index in range(len(LEVELS_DBM))]}
            simulate(folder, name, text, root, expected[name])

        frequency, s21, _ = read_states(folder, "chain")
        figures, model, transistors = compare(folder, s21, frequency)
        write_states(Path(folder) / "model_states.csv", model, transistors)
        model_gains = read_tone_gains(folder, "model_compression")
        figures.update(fit_figures)
        figures["model_compression_db"] = model_gains[0] - model_gains[1]
        figures["transistor_nf_db"] = float(rfmeas.noise_figure_db(read_noise(folder, "noise")))
        figures["model_nf_db"] = float(rfmeas.noise_figure_db(read_noise(folder, "model_noise")))
    except (RunError, modelfit.FitError, post.DataError, rfmeas.MeasurementError, netlist.NetlistError,
            KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures["model_command_s"] = time.monotonic() - started
    write_json(Path(folder) / "rubiqa_card.json", parameters, description, figures)
    print(f"model: wrote {card} and rubiqa_card.json")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parameters.items():
        printed, scale = PRINTED.get(name, (name, 1.0))
        print(f"{printed} = {value * scale + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
