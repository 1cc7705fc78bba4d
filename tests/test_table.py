import csv
import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import rfmeas

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from table import search  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODES = [(i, q) for i in range(-7, 8) for q in range(-7, 8) if (i, q) != (0, 0)]


def constellation(skew_deg=0.0, scale=0.5 / 7):
    """Linear constellation, gain proportional to code, Q axis at 90 + skew_deg degrees."""
    axis = np.exp(1j * np.radians(90.0 + skew_deg))
    return {code: scale * (code[0] + code[1] * axis) for code in CODES}


def as_constellation(values):
    codes = list(values)
    return search.Constellation(np.array(codes), np.array([values[code] for code in codes]))


def write_csv(path, values, order=None, extra=False):
    codes = list(values) if order is None else order
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code_i", "code_q", "s21_real", "s21_imag"] + (["frequency_hz"] if extra else []))
        for code in codes:
            value = values[code]
            writer.writerow([code[0], code[1], f"{value.real:.17g}", f"{value.imag:.17g}"]
                            + (["60e9"] if extra else []))


def figures(values, table):
    """RMS phase and gain error of a table, by the sparam figure's own definitions."""
    s21 = np.array([values[code] for code in table])[:, None]
    return rfmeas.phase_rms_deg(s21), rfmeas.gain_rms_db(s21)


# Ideal linear constellation

# Hand answer. The states at multiples of 45 deg have codes of exact phase,
# (m, 0) and (m, m) turned, and every other code puts them 4.4 deg off or
# more. A state at 22.5 deg has two codes 0.699 deg either side, (7, 3) at
# |7.62| and (5, 2) at |5.39| (atan 3/7 + atan 2/5 = 45 deg), exactly 3.01 dB
# apart, and every other code is 4.07 deg off or more. With p of the eight odd
# states at +a and the rest at -a, the rms is a sqrt(1/2 - (p - 4)^2 / 64):
# a/2 = 0.349 deg for p = 8, 0.600 a for p = 7, sqrt(7)/4 a = 0.462 deg for
# p = 6 or 2. The sign picks the magnitude, and in half the odd states +a is
# the larger one, so p = 8 puts four odd states 3.01 dB above the other four
# (at least 1.064 dB rms, with the even states at the mean at best) and p = 7
# splits them 5 to 3 (at least 1.030 dB). Both break the 1.0 dB window. p = 6
# or 2 with a 6 to 2 split is the least (at least 0.922 dB), and the even states
# nearest the mean (16.91 dB) are (7, 0) at 16.90 dB and (5, 5) at 16.99 dB.
# This gives 0.462 deg and 0.923 dB, against 2.874 deg for the nominal codes.
HALF_STEP_ERROR_DEG = math.degrees(math.atan2(3, 7)) - 22.5
IDEAL_PHASE_RMS_DEG = HALF_STEP_ERROR_DEG * math.sqrt(7) / 4
IDEAL_GAINS_DB = ([10 * math.log10(58)] * 6 + [10 * math.log10(29)] * 2
                  + [20 * math.log10(7)] * 4 + [10 * math.log10(50)] * 4)
IDEAL_GAIN_RMS_DB = float(np.std(IDEAL_GAINS_DB))

# Of the 120 tables at that phase error, 12 have that gain error too (p = 6
# or 2 with six odd states high can be placed 6 + 6 ways). The tie rule
# returns this one.
IDEAL_TABLE = [(7, 0), (5, 2), (5, 5), (3, 7), (0, 7), (-3, 7), (-5, 5), (-7, 3),
               (-7, 0), (-7, -3), (-5, -5), (-3, -7), (0, -7), (2, -5), (5, -5), (7, -3)]


def test_ideal_constellation_known_table():
    values = constellation()
    table = search.search(as_constellation(values))
    print(f"ideal: {table.phase_rms_deg:.4f} deg, {table.gain_rms_db:.4f} dB")
    assert [tuple(code) for code in table.codes] == IDEAL_TABLE
    assert table.phase_rms_deg == pytest.approx(IDEAL_PHASE_RMS_DEG, abs=1e-9)
    assert table.gain_rms_db == pytest.approx(IDEAL_GAIN_RMS_DB, abs=1e-9)
    assert (table.phase_rms_deg, table.gain_rms_db) == pytest.approx(figures(values, IDEAL_TABLE), abs=1e-9)
    assert IDEAL_PHASE_RMS_DEG == pytest.approx(0.4621, abs=1e-4)
    assert IDEAL_GAIN_RMS_DB == pytest.approx(0.9228, abs=1e-4)


def test_ideal_least_rms_table_is_not_the_nominal_one():
    values = constellation()
    nominal_phase, nominal_gain = figures(values, rfmeas.NOMINAL_CODES)
    assert nominal_phase == pytest.approx(2.874, abs=1e-3)
    assert IDEAL_TABLE != rfmeas.NOMINAL_CODES
    assert nominal_phase - IDEAL_PHASE_RMS_DEG == pytest.approx(2.412, abs=1e-3)


def enumerate_tables(values, candidates):
    """RMS phase and gain error of every table that takes one candidate code a state."""
    tables = np.array(list(itertools.product(*candidates)))
    states = np.array([values[code] for code in CODES])[tables].T
    errors = rfmeas.wrap_deg(np.degrees(np.angle(states / states[0])) - 22.5 * np.arange(16)[:, None])
    phase = np.sqrt(((errors - errors.mean(axis=0)) ** 2).mean(axis=0))
    gain = np.std(20 * np.log10(np.abs(states)), axis=0)
    return phase, gain


def test_ideal_windows_hold_nothing_better():
    # Every table at or below the answer keeps its 16 errors within sqrt(32)
    # times its rms of one another. Walk every start of such a window. Where
    # it lies on the grid (s steps round), state k must hold only the hand
    # codes of state k + s, which the count below covers. Off the grid (codes
    # such as (7, 1), every state 6 to 14 deg round), enumerate its tables.
    values = constellation()
    phases = np.degrees(np.angle([values[code] for code in CODES]))
    errors = rfmeas.wrap_deg(phases[None, :] - 22.5 * np.arange(16)[:, None])
    width = math.sqrt(32) * IDEAL_PHASE_RMS_DEG + 1e-9
    on_grid, off_grid, enumerated = 0, 0, 0
    for start in np.unique(errors):
        offsets = rfmeas.wrap_deg(errors - start)
        inside = (offsets >= -1e-9) & (offsets <= width)
        if not inside.any(axis=1).all():
            continue
        steps = round((start + width / 2) / 22.5)
        residuals = np.abs(rfmeas.wrap_deg(errors - 22.5 * steps))
        hand = np.where((np.arange(16)[:, None] + steps) % 2 == 0, 0.0, HALF_STEP_ERROR_DEG)
        if np.all(np.abs(residuals - hand)[inside] < 1e-9):
            on_grid += 1
            continue
        off_grid += 1
        candidates = [np.nonzero(inside[k])[0] for k in range(16)]
        phase, gain = enumerate_tables(values, candidates)
        enumerated += len(phase)
        assert not np.any((phase <= IDEAL_PHASE_RMS_DEG + 1e-9) & (gain <= 1.0 + 1e-12))
    print(f"ideal: {on_grid} windows on the grid, {off_grid} off it with {enumerated} tables")
    assert on_grid > 0 and off_grid > 0


def test_ideal_brute_force_count():
    # On the grid, the phase depends on the odd states' signs alone and the
    # gain on the even states' magnitudes as a multiset, so count every sign
    # pattern against every pair of multisets. Gains are 20 log |code| here,
    # since the scale of the constellation drops out of the rms.
    values = constellation()
    odd_codes = {}
    for k in range(1, 16, 2):
        target = 22.5 * k
        odd_codes[k] = sorted((code for code in CODES
                               if abs(rfmeas.wrap_deg(math.degrees(math.atan2(code[1], code[0])) - target))
                               < HALF_STEP_ERROR_DEG + 1e-9), key=lambda code: code[0] ** 2 + code[1] ** 2)
        assert len(odd_codes[k]) == 2
    magnitudes = list(itertools.combinations_with_replacement(range(1, 8), 4))
    axis_gains = np.array([[20 * math.log10(m) for m in multiset] for multiset in magnitudes])
    diagonal_gains = axis_gains + 10 * math.log10(2)
    even_gains = np.concatenate([np.repeat(axis_gains, len(magnitudes), axis=0),
                                 np.tile(diagonal_gains, (len(magnitudes), 1))], axis=1)

    orderings = np.array([len(set(itertools.permutations(axis))) * len(set(itertools.permutations(diagonal)))
                          for axis in magnitudes for diagonal in magnitudes])
    phases, gain_rms, counts = [], [], []
    for pattern in itertools.product((0, 1), repeat=8):
        table = {k: odd_codes[k][choice] for k, choice in zip(range(1, 16, 2), pattern)}
        odd = np.array([abs(complex(*table[k])) for k in range(1, 16, 2)])
        states = np.array([np.exp(1j * math.radians(22.5 * k)) if k % 2 == 0 else complex(*table[k])
                           for k in range(16)])
        gains = np.concatenate([even_gains, np.tile(20 * np.log10(odd), (len(even_gains), 1))], axis=1)
        spread = np.std(gains, axis=1)
        within = spread <= 1.0 + 1e-12
        phases += [rfmeas.phase_rms_deg(states[:, None])] * int(within.sum())
        gain_rms += list(spread[within])
        counts += list(orderings[within])
    phases, gain_rms, counts = np.array(phases), np.array(gain_rms), np.array(counts)

    best = np.abs(phases - phases.min()) <= 1e-9
    least_gain = gain_rms[best].min()
    tied = best & (np.abs(gain_rms - least_gain) <= 1e-9)
    print(f"ideal brute force: {phases.min():.4f} deg in {counts[best].sum()} tables, "
          f"{least_gain:.4f} dB in {counts[tied].sum()} of them")
    assert phases.min() == pytest.approx(IDEAL_PHASE_RMS_DEG, abs=1e-9)
    assert least_gain == pytest.approx(IDEAL_GAIN_RMS_DB, abs=1e-9)
    assert counts[best].sum() == 120
    assert counts[tied].sum() == 12


# Quadrature error of 10 degrees

# Q axis at 100 deg. The nominal codes assume 90 deg, so each state moves by
# atan2(q sin 100, i + q cos 100) less its own angle, and the rms of those
# moves is the nominal table's error (4.270 deg). Swapping I and Q mirrors the
# constellation about 50 deg, and a table that keeps that mirror has its grid
# at c with 2c = 100 (mod 22.5), c = -6.25 deg. Stepping the codes along the
# skewed axes on that grid gives the table below, every state within 1.57 deg
# of it (0.847 deg rms, 0.713 dB). The amount is the difference of the two,
# each taken here from the skewed axes alone.
SKEWED_TABLE = [(7, -1), (7, 2), (7, 5), (5, 7), (2, 7), (-1, 7), (-3, 5), (-5, 3),
                (-7, 1), (-7, -2), (-7, -5), (-5, -7), (-2, -7), (1, -7), (3, -5), (5, -3)]


def skewed_phase_deg(code, skew_deg=10.0):
    angle = math.radians(90.0 + skew_deg)
    return math.degrees(math.atan2(code[1] * math.sin(angle), code[0] + code[1] * math.cos(angle)))


def rms_about_mean(errors):
    errors = np.asarray(errors) - np.mean(errors)
    return float(np.sqrt(np.mean(errors ** 2)))


def test_quadrature_error_table_beats_the_nominal_by_the_hand_amount():
    def state_errors(table):
        return [rfmeas.wrap_deg(skewed_phase_deg(code) - skewed_phase_deg(table[0]) - 22.5 * k)
                for k, code in enumerate(table)]

    nominal_rms = rms_about_mean(state_errors(rfmeas.NOMINAL_CODES))
    table_rms = rms_about_mean(state_errors(SKEWED_TABLE))
    improvement = nominal_rms - table_rms
    assert nominal_rms == pytest.approx(4.2704, abs=1e-4)
    assert table_rms == pytest.approx(0.8471, abs=1e-4)
    assert improvement == pytest.approx(3.4232, abs=1e-4)

    values = constellation(skew_deg=10.0)
    table = search.search(as_constellation(values))
    nominal = search.nominal(as_constellation(values), rfmeas.NOMINAL_CODES)
    print(f"skewed: table {table.phase_rms_deg:.4f} deg, nominal {nominal.phase_rms_deg:.4f} deg")
    assert nominal.phase_rms_deg == pytest.approx(nominal_rms, abs=1e-9)
    assert nominal.phase_rms_deg - table.phase_rms_deg == pytest.approx(improvement, abs=1e-9)
    assert [tuple(code) for code in table.codes] == SKEWED_TABLE
    assert table.gain_rms_db <= 1.0


# Exact search against enumeration

@pytest.mark.parametrize("seed, window", [(1, 1.0), (2, 1.0), (3, 1.0), (4, 1.0), (4, 0.6), (1, 2.0)])
def test_search_matches_enumeration_of_every_table(seed, window):
    # Two codes a state within 2 deg of its own phase, with gains spread over
    # 4 dB, so that a 1 dB window binds (seeds 1, 2 and 4). A table whose
    # states take codes of states a different number of steps away spreads
    # its errors over 18.5 deg at least, which gives at least 3.27 deg rms,
    # above any table of own codes (at most 2 deg), and a table that moves
    # every state by the same steps has an own-code table's figures. So the
    # 2^16 tables of own codes hold the answer.
    generator = np.random.default_rng(seed)
    codes = generator.permutation(CODES)[:32]
    phases = np.repeat(22.5 * np.arange(16), 2) + generator.uniform(-2.0, 2.0, 32)
    gains = generator.uniform(-2.0, 2.0, 32)
    s21 = 10 ** (gains / 20) * np.exp(1j * np.radians(phases))

    every = np.array(list(itertools.product((0, 1), repeat=16))) + 2 * np.arange(16)
    states = s21[every].T
    errors = rfmeas.wrap_deg(np.degrees(np.angle(states / states[0])) - 22.5 * np.arange(16)[:, None])
    phase = np.sqrt(((errors - errors.mean(axis=0)) ** 2).mean(axis=0))
    gain = np.std(20 * np.log10(np.abs(states)), axis=0)
    within = gain <= window
    best = phase[within].min()

    table = search.search(search.Constellation(codes, s21), window)
    print(f"seed {seed}, {window} dB: enumeration {best:.6f} deg, search {table.phase_rms_deg:.6f} deg")
    assert table.phase_rms_deg == pytest.approx(best, abs=1e-9)
    assert table.gain_rms_db <= window + 1e-9


# Order of the constellation rows

def perturbed(seed=7):
    generator = np.random.default_rng(seed)
    values = constellation()
    return {code: value * 10 ** (generator.normal(0, 0.3) / 20) * np.exp(1j * np.radians(generator.normal(0, 2.0)))
            for code, value in values.items()}


def test_row_order_does_not_change_the_table(tmp_path):
    values = perturbed()
    orders = {"sorted": sorted(values), "reversed": sorted(values)[::-1],
              "shuffled": list(np.random.default_rng(3).permutation(sorted(values)))}
    tables = {}
    for name, order in orders.items():
        path = tmp_path / f"{name}.csv"
        write_csv(path, values, [tuple(int(x) for x in code) for code in order], extra=(name == "shuffled"))
        table = search.search(search.read_constellation(path))
        tables[name] = ([tuple(code) for code in table.codes], table.phase_rms_deg, table.gain_rms_db)
    print(f"orders: {tables['sorted'][1]:.4f} deg, {tables['sorted'][2]:.4f} dB")
    assert tables["sorted"] == tables["reversed"] == tables["shuffled"]


# Garbled input

def test_missing_file_is_named(tmp_path):
    with pytest.raises(search.ConstellationError, match="missing"):
        search.read_constellation(tmp_path / "none.csv")


def test_truncated_file_is_named(tmp_path):
    path = tmp_path / "cut.csv"
    write_csv(path, constellation())
    text = path.read_text()
    path.write_text(text[: text.rindex(",")])
    with pytest.raises(search.ConstellationError, match="truncated"):
        search.read_constellation(path)


def test_file_cut_at_a_line_end_is_named(tmp_path):
    path = tmp_path / "short.csv"
    write_csv(path, constellation())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-40]) + "\n")
    with pytest.raises(search.ConstellationError, match="lacks 40 of the 224 codes"):
        search.read_constellation(path)
    assert len(search.read_constellation(path, complete=False).s21) == 184


def test_repeated_code_is_named(tmp_path):
    path = tmp_path / "twice.csv"
    write_csv(path, constellation())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(search.ConstellationError, match="appears on lines 2 and 226"):
        search.read_constellation(path)


def test_non_numeric_value_is_named(tmp_path):
    path = tmp_path / "text.csv"
    write_csv(path, constellation())
    lines = path.read_text().splitlines()
    lines[5] = lines[5].rsplit(",", 1)[0] + ",nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(search.ConstellationError, match="line 6 is not numeric"):
        search.read_constellation(path)


def test_missing_column_is_named(tmp_path):
    path = tmp_path / "columns.csv"
    path.write_text("code_i,code_q,s21_real\n7,0,0.5\n")
    with pytest.raises(search.ConstellationError, match="s21_imag"):
        search.read_constellation(path)


def test_header_alone_is_refused(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("code_i,code_q,s21_real,s21_imag\n")
    with pytest.raises(search.ConstellationError, match="usable codes"):
        search.read_constellation(path)


def test_command_writes_the_table_and_fails_on_garbage(tmp_path):
    path = tmp_path / "ideal.csv"
    write_csv(path, constellation())
    output = tmp_path / "table.csv"
    result = subprocess.run([sys.executable, "-m", "table", "search", str(path), "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert search.read_table(output) == IDEAL_TABLE
    rows = list(csv.reader(output.open()))
    assert rows[-1][0] == "rms" and float(rows[-1][4]) == pytest.approx(IDEAL_PHASE_RMS_DEG, abs=1e-4)

    path.write_text("code_i,code_q,s21_real,s21_imag\n7,0,half,0\n")
    result = subprocess.run([sys.executable, "-m", "table", "search", str(path), "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not numeric" in result.stderr


# Map over frequency and temperature

FAKE_MODEL = '''
import argparse, cmath, csv, math
parser = argparse.ArgumentParser()
for name in ("--card", "--frequency", "--temperature", "--output"):
    parser.add_argument(name)
args = parser.parse_args()
skew = (float(args.frequency) - 60e9) / 1e9 + float(args.temperature) / 100
axis = cmath.exp(1j * math.radians(90 + skew))
with open(args.output, "w", newline="") as handle:
    writer = csv.writer(handle)
    writer.writerow(["code_i", "code_q", "s21_real", "s21_imag"])
    for i in range(-7, 8):
        for q in range(-7, 8):
            value = (i + q * axis) / 14
            writer.writerow([i, q, value.real, value.imag])
'''


def test_map_takes_the_table_over_every_point(tmp_path, monkeypatch):
    from table import sweep

    # Skew the Q axis by 1 deg a GHz from 60 GHz and 1 deg a 100 C
    script = tmp_path / "constellation.py"
    script.write_text(FAKE_MODEL)
    card = tmp_path / "model.card"
    card.write_text("fake\n")
    cards = [f"-20={card}", f"0={card}"]
    table = tmp_path / "table.csv"
    values = constellation()
    search.write_table(search.search(as_constellation(values)), table)
    monkeypatch.setattr(sweep, "CONSTELLATION", script)
    monkeypatch.setattr(sweep, "FREQUENCIES_HZ", [57e9, 60e9, 64e9])

    output = tmp_path / "map.csv"
    args = type("Args", (), {"card": cards, "table": table, "output": output, "work": tmp_path / "work"})
    assert sweep.main(args) == 0
    rows = list(csv.DictReader(output.open()))
    assert len(rows) == 6
    point = next(row for row in rows if row["frequency_ghz"] == "60" and row["temperature_c"] == "0")
    assert float(point["phase_rms_deg"]) == pytest.approx(IDEAL_PHASE_RMS_DEG, abs=1e-4)
    assert float(point["nominal_phase_rms_deg"]) == pytest.approx(2.8744, abs=1e-4)
    skewed = next(row for row in rows if row["frequency_ghz"] == "57" and row["temperature_c"] == "-20")
    assert float(skewed["phase_rms_deg"]) > float(point["phase_rms_deg"])


def test_map_refuses_a_missing_card(tmp_path):
    from table import sweep

    args = type("Args", (), {"card": [f"25={tmp_path / 'none.card'}"], "table": tmp_path / "table.csv",
                             "output": tmp_path / "map.csv", "work": tmp_path})
    with pytest.raises(sweep.SweepError, match="model card is missing"):
        sweep.main(args)
    card = tmp_path / "model.card"
    card.write_text("fake\n")
    for entries in ([str(card)], [f"warm={card}"], [f"25={card}", f"25.0={card}"]):
        args.card = entries
        with pytest.raises(sweep.SweepError):
            sweep.main(args)


def test_all_256_pin_settings_read_as_224_codes(tmp_path):
    # The +0 and -0 pin settings of an axis are one code; the row with the sign pin low is kept
    path = tmp_path / "pins.csv"
    rows = ["code_i,code_q,s21_real,s21_imag,i_sign,q_sign"]
    for sign_i in (0, 1):
        for magnitude_i in range(8):
            for sign_q in (0, 1):
                for magnitude_q in range(8):
                    code_i = -magnitude_i if sign_i else magnitude_i
                    code_q = -magnitude_q if sign_q else magnitude_q
                    value = (code_i + 1j * code_q) / 14 + (0.5 if (sign_i and not magnitude_i) else 0)
                    rows.append(f"{code_i},{code_q},{value.real},{value.imag},{sign_i},{sign_q}")
    path.write_text("\n".join(rows) + "\n")
    found = search.read_constellation(path)
    assert len(found.s21) == 224
    zero_i = found.s21[[tuple(code) == (0, 3) for code in found.codes]][0]
    assert zero_i == pytest.approx(3j / 14)
    path.write_text("\n".join(row.rsplit(",", 2)[0] for row in rows) + "\n")
    with pytest.raises(search.ConstellationError, match="appears on lines"):
        search.read_constellation(path)
    rows[5] = rows[5].rsplit(",", 1)[0] + ",x"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(search.ConstellationError, match="sign pin"):
        search.read_constellation(path)
