"""Least-rms-phase code table within a gain window.

Criterion. A table gives state k (nominal phase k * 22.5 deg) one code. Its
phase error is the phase of the state relative to state 0, less k * 22.5 deg,
wrapped to +-180 deg, and its rms phase error is the rms of the 16 errors
about their mean, as scripts/rfmeas.py takes the sparam figure. Its rms gain
error is the rms of the 16 gains in dB about their mean. The table returned
has the least rms phase error of every table whose rms gain error is at most
the gain window (1.0 dB by default), over every assignment of the codes given
to the states (code (0, 0) left out, and a code may serve more than one
state). Moving every code by whole states leaves both figures as they are, so
each table is turned until state k lies nearest k * 22.5 deg from the phase
of code (7, 0). Ties in phase go to the lower rms gain error, then to the
lower code indices in state order, with the codes sorted by I, then Q.

The search is exact. Every table whose rms phase error is at most r has its
16 errors within sqrt(32) r of one another, so, turned until its lowest error
is state 0's, it lies in a window of that width that starts at state 0's
error. The search starts from the best of a set of greedy tables, then walks
every such window and runs a branch and bound in it, breadth-first in slices
of partial tables. The sum of squares about the mean never falls when a value
is added, so a partial table whose phase sum already exceeds the best found,
or whose gain sum exceeds the window, is cut. Equal figures are compared to a
relative 1e-9.
"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import rfmeas

STATES = 16
STEP_DEG = rfmeas.STEP_DEG
NOMINAL_CODES = rfmeas.NOMINAL_CODES
GAIN_WINDOW_DB = 1.0
CODE_RANGE = range(-7, 8)
REQUIRED_COLUMNS = ("code_i", "code_q", "s21_real", "s21_imag")

# Relative slack on the cuts, so that rounding never drops an equal table
TOLERANCE = 1e-9

# Partial tables expanded at once
SLICE = 2048


class ConstellationError(ValueError):
    """Raised when a constellation file is missing, truncated or garbled."""


@dataclass
class Constellation:
    codes: np.ndarray   # (n, 2) signed codes I, Q
    s21: np.ndarray     # (n,) complex gain


@dataclass
class Table:
    codes: np.ndarray           # (16, 2)
    s21: np.ndarray             # (16,)
    phase_errors_deg: np.ndarray
    gain_errors_db: np.ndarray
    phase_rms_deg: float
    gain_rms_db: float
    gain_window_db: float


def read_constellation(path, complete=True):
    """Codes and S21 from a CSV with columns code_i, code_q, s21_real, s21_imag (others ignored).

    With complete set, every code but (0, 0) must be there, so that a file cut
    at a line end is refused too. Where the file also gives the sign pins
    (i_sign, q_sign), as the model's constellation over all 256 pin settings
    does, a zero magnitude with its sign pin high is the same code as with the
    pin low, and only the row with the pin low is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise ConstellationError(f"{path}: constellation file is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(line for line in handle if line.strip() and not line.startswith("#")))
    if not rows:
        raise ConstellationError(f"{path}: constellation file is empty")
    header = [name.strip().lower() for name in rows[0]]
    missing = [name for name in REQUIRED_COLUMNS if name not in header]
    if missing:
        raise ConstellationError(f"{path}: header lacks column {', '.join(missing)}")
    index = [header.index(name) for name in REQUIRED_COLUMNS]
    signs = [header.index(name) for name in ("i_sign", "q_sign")] if {"i_sign", "q_sign"} <= set(header) else None

    codes, s21, seen = [], [], {}
    for line_number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise ConstellationError(
                f"{path}: line {line_number} has {len(row)} fields, the header {len(header)} (truncated?)")
        fields = [row[i].strip() for i in index]
        try:
            code_i, code_q = (int(value) for value in fields[:2])
            value = complex(float(fields[2]), float(fields[3]))
        except ValueError:
            raise ConstellationError(f"{path}: line {line_number} is not numeric: {','.join(fields)}") from None
        if code_i not in CODE_RANGE or code_q not in CODE_RANGE:
            raise ConstellationError(f"{path}: line {line_number} has code ({code_i}, {code_q}) outside -7..7")
        if not np.isfinite(value.real) or not np.isfinite(value.imag):
            raise ConstellationError(f"{path}: line {line_number} has S21 that is not finite")
        if signs:
            try:
                sign_i, sign_q = (int(row[i].strip()) for i in signs)
            except ValueError:
                raise ConstellationError(f"{path}: line {line_number} has a sign pin that is not 0 or 1") from None
            if (code_i == 0 and sign_i) or (code_q == 0 and sign_q):
                continue
        if (code_i, code_q) in seen:
            raise ConstellationError(
                f"{path}: code ({code_i}, {code_q}) appears on lines {seen[code_i, code_q]} and {line_number}")
        seen[code_i, code_q] = line_number
        if (code_i, code_q) == (0, 0) or value == 0:
            continue
        codes.append((code_i, code_q))
        s21.append(value)
    if len(codes) < 2:
        raise ConstellationError(f"{path}: constellation holds {len(codes)} usable codes")
    if complete:
        absent = [(i, q) for i in CODE_RANGE for q in CODE_RANGE if (i, q) != (0, 0) and (i, q) not in seen]
        if absent:
            raise ConstellationError(f"{path}: constellation lacks {len(absent)} of the {len(CODE_RANGE) ** 2 - 1} "
                                     f"codes (truncated?), the first ({absent[0][0]}, {absent[0][1]})")
    return Constellation(np.array(codes, dtype=int), np.array(s21, dtype=complex))


def evaluate(codes, s21, gain_window_db=GAIN_WINDOW_DB):
    """Figures of one table, by the criterion of this module."""
    s21 = np.asarray(s21, dtype=complex)
    errors = rfmeas.wrap_deg(np.degrees(np.angle(s21 / s21[0])) - STEP_DEG * np.arange(len(s21)))
    gains = 20.0 * np.log10(np.abs(s21))
    phase = errors - errors.mean()
    gain = gains - gains.mean()
    return Table(np.asarray(codes, dtype=int), s21, phase, gain,
                 float(np.sqrt((phase ** 2).mean())), float(np.sqrt((gain ** 2).mean())), gain_window_db)


def _sum_of_squares(values):
    values = np.asarray(values, dtype=float)
    return float(((values - values.mean()) ** 2).sum())


class _Search:
    def __init__(self, constellation, gain_window_db):
        self.constellation = constellation
        self.count = len(constellation.s21)
        self.phase = np.degrees(np.angle(constellation.s21))
        self.gain = 20.0 * np.log10(np.abs(constellation.s21))
        self.gain_window_db = gain_window_db
        self.gain_budget = STATES * gain_window_db ** 2 * (1.0 + TOLERANCE)

        # Error of every code in every state, absolute (states x codes)
        self.error = rfmeas.wrap_deg(self.phase[None, :] - STEP_DEG * np.arange(STATES)[:, None])
        self.best_phase = math.inf
        self.best_gain = math.inf
        self.best_choice = None
        self.nodes = 0

    def offer(self, choice):
        """Keep a full table if it beats the best one."""
        choice = tuple(_turn(self.constellation, [int(c) for c in choice]))
        errors = rfmeas.wrap_deg(self.error[np.arange(STATES), choice] - self.error[0, choice[0]])
        phase = _sum_of_squares(errors)
        gain = _sum_of_squares(self.gain[list(choice)])
        if gain > self.gain_budget:
            return
        best = (self.best_phase, self.best_gain, self.best_choice)
        if self.best_choice is None or _before((phase, gain, choice), best):
            self.best_phase, self.best_gain, self.best_choice = phase, gain, choice

    def greedy(self):
        """Seed the bound with tables that trade phase against gain state by state, then polish them."""
        gains = np.unique(np.round(self.gain, 6))
        for target in gains:
            for weight in (0.0, 0.1, 1.0, 10.0, 100.0):
                cost = self.error ** 2 + weight * (self.gain[None, :] - target) ** 2
                self.offer(cost.argmin(axis=1))

            # Codes within the window of one gain always make a table that meets it
            near = np.abs(self.gain - target) <= self.gain_window_db
            cost = np.where(near[None, :], self.error ** 2, np.inf)
            if np.isfinite(cost.min(axis=1)).all():
                self.offer(cost.argmin(axis=1))
        if self.best_choice is not None:
            self.polish(list(self.best_choice))

    def polish(self, choice):
        """Change one state at a time while the table improves."""
        improved = True
        while improved:
            improved = False
            for k in range(STATES):
                for code in np.argsort(np.abs(self.error[k]))[:24]:
                    trial = list(choice)
                    trial[k] = int(code)
                    before = self.best_choice
                    self.offer(trial)
                    if self.best_choice != before:
                        choice = list(self.best_choice)
                        improved = True

    def windows(self):
        """Search every window of width sqrt(2 S) whose lowest error is state 0's.

        Moving every code k states on changes each error by the same k * 22.5
        deg, so every table has an equal one whose lowest error is in state 0.
        """
        starts = self.error[0]

        # Drop the windows in which some state has no code at all
        width = math.sqrt(2.0 * self.best_phase) * (1.0 + TOLERANCE) + TOLERANCE
        viable = np.ones(self.count, dtype=bool)
        for k in range(1, STATES):
            ring = np.sort(self.error[k])
            ring = np.concatenate([ring, ring + 360.0])
            index = np.searchsorted(ring, starts - TOLERANCE)
            viable &= ring[np.minimum(index, len(ring) - 1)] <= starts + width

        for code in np.nonzero(viable)[0]:
            width = math.sqrt(2.0 * self.best_phase) * (1.0 + TOLERANCE) + TOLERANCE
            offset = rfmeas.wrap_deg(self.error - starts[code])
            inside = (offset >= -TOLERANCE) & (offset <= width)
            inside[0] = False
            inside[0, code] = True
            if not inside.any(axis=1).all():
                continue
            lists = []
            for k in range(STATES):
                members = np.nonzero(inside[k])[0]
                lists.append((k, members, offset[k, members], self.gain[members]))
            self.branch(lists)

    def branch(self, lists):
        """Breadth-first over the states, fewest candidates first, cutting on both sums of squares."""
        lists.sort(key=lambda item: len(item[1]))
        ahead = [(np.sort(errors), np.sort(gains)) for _, _, errors, gains in lists]
        _, members, errors, gains = lists[0]
        partial = (members[:, None], errors.copy(), gains.copy(), np.zeros(len(members)), np.zeros(len(members)))
        self.expand(lists, ahead, 1, partial)

    def expand(self, lists, ahead, depth, partial):
        choices, phase_mean, gain_mean, phase_sum, gain_sum = partial
        if depth == STATES:
            states = [item[0] for item in lists]
            tables = np.empty_like(choices)
            tables[:, states] = choices
            best = phase_sum.min() * (1.0 + TOLERANCE) + TOLERANCE
            for index in np.nonzero(phase_sum <= best)[0]:
                self.offer(tables[index])
            return

        # Add one state to every partial table and keep those under both limits
        limit = self.best_phase * (1.0 + TOLERANCE)
        _, members, errors, gains = lists[depth]
        scale = depth / (depth + 1.0)
        new_phase = phase_sum[:, None] + scale * (errors[None, :] - phase_mean[:, None]) ** 2
        new_gain = gain_sum[:, None] + scale * (gains[None, :] - gain_mean[:, None]) ** 2
        rows, columns = np.nonzero((new_phase <= limit) & (new_gain <= self.gain_budget))
        self.nodes += len(rows)
        if len(rows) == 0:
            return
        phase_sum, gain_sum = new_phase[rows, columns], new_gain[rows, columns]
        phase_mean = phase_mean[rows] + (errors[columns] - phase_mean[rows]) / (depth + 1)
        gain_mean = gain_mean[rows] + (gains[columns] - gain_mean[rows]) / (depth + 1)
        choices = np.hstack([choices[rows], members[columns, None]])

        # Cut on the least that any state still open must add
        if depth + 1 < STATES and len(rows) > 32:
            scale = (depth + 1) / (depth + 2.0)
            phase_floor, gain_floor = np.zeros(len(rows)), np.zeros(len(rows))
            for sorted_errors, sorted_gains in ahead[depth + 1:]:
                phase_floor = np.maximum(phase_floor, _nearest_square(sorted_errors, phase_mean))
                gain_floor = np.maximum(gain_floor, _nearest_square(sorted_gains, gain_mean))
            keep = ((phase_sum + scale * phase_floor <= limit)
                    & (gain_sum + scale * gain_floor <= self.gain_budget))
            if not keep.any():
                return
            phase_sum, gain_sum = phase_sum[keep], gain_sum[keep]
            phase_mean, gain_mean, choices = phase_mean[keep], gain_mean[keep], choices[keep]

        # Go on in slices, best first, to hold memory and to tighten the limit between slices
        order = np.argsort(phase_sum, kind="stable")
        for start in range(0, len(order), SLICE):
            part = order[start:start + SLICE]
            self.expand(lists, ahead, depth + 1,
                        (choices[part], phase_mean[part], gain_mean[part], phase_sum[part], gain_sum[part]))


def _before(first, second):
    """Order of two tables by phase, then gain, each equal within rounding, then by code index."""
    for one, other in zip(first[:2], second[:2]):
        if abs(one - other) > TOLERANCE * max(abs(one), abs(other), 1e-6):
            return one < other
    return first[2] < second[2]


def _nearest_square(sorted_values, points):
    """Squared distance from each point to the nearest of the sorted values."""
    index = np.searchsorted(sorted_values, points)
    below = sorted_values[np.clip(index - 1, 0, len(sorted_values) - 1)]
    above = sorted_values[np.clip(index, 0, len(sorted_values) - 1)]
    return np.minimum((points - below) ** 2, (points - above) ** 2)


def search(constellation, gain_window_db=GAIN_WINDOW_DB):
    """Least-rms-phase table of a constellation with rms gain error within the window."""
    order = np.lexsort((constellation.codes[:, 1], constellation.codes[:, 0]))
    constellation = Constellation(constellation.codes[order], constellation.s21[order])
    state = _Search(constellation, gain_window_db)
    state.greedy()
    if state.best_choice is None:
        # One code in every state is a table, and it meets any gain window
        state.offer([int(np.argmax(np.abs(constellation.s21)))] * STATES)
    state.windows()
    choice = list(state.best_choice)
    table = evaluate(constellation.codes[choice], constellation.s21[choice], gain_window_db)
    table.nodes = state.nodes
    return table


def _turn(constellation, choice):
    """Move the codes round the states so that state k lies nearest k * 22.5 deg from code (7, 0).

    Every such move gives the same figures, so it only fixes which of the 16
    equal tables is returned.
    """
    codes = constellation.codes.tolist()
    reference = np.angle(constellation.s21[codes.index([7, 0])]) if [7, 0] in codes else 0.0
    errors = np.angle(constellation.s21[choice]) - reference - np.radians(STEP_DEG) * np.arange(STATES)
    mean = np.degrees(np.angle(np.exp(1j * errors).sum()))
    shift = int(math.floor(mean / STEP_DEG + 0.5))
    return [choice[(k - shift) % STATES] for k in range(STATES)]


def nominal(constellation, nominal_codes, gain_window_db=GAIN_WINDOW_DB):
    """Figures of a given table of codes on a constellation."""
    lookup = {tuple(code): index for index, code in enumerate(constellation.codes.tolist())}
    missing = [code for code in nominal_codes if tuple(code) not in lookup]
    if missing:
        raise ConstellationError(f"constellation lacks code {missing[0]}")
    choice = [lookup[tuple(code)] for code in nominal_codes]
    return evaluate(constellation.codes[choice], constellation.s21[choice], gain_window_db)


def write_table(table, path):
    """State rows, then the two rms figures as rows of their own."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["state", "phase_deg", "code_i", "code_q", "phase_error_deg", "gain_error_db"])
        for k in range(STATES):
            writer.writerow([k, f"{k * STEP_DEG:.1f}", int(table.codes[k, 0]), int(table.codes[k, 1]),
                             f"{table.phase_errors_deg[k]:+.4f}", f"{table.gain_errors_db[k]:+.4f}"])
        writer.writerow(["rms", "", "", "", f"{table.phase_rms_deg:.4f}", f"{table.gain_rms_db:.4f}"])


def read_table(path):
    """Codes of the 16 states from a table written by write_table."""
    path = Path(path)
    if not path.is_file():
        raise ConstellationError(f"{path}: table file is missing")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("state", "").isdigit()]
    if len(rows) != STATES:
        raise ConstellationError(f"{path}: table holds {len(rows)} states, not {STATES}")
    try:
        return [(int(row["code_i"]), int(row["code_q"])) for row in sorted(rows, key=lambda row: int(row["state"]))]
    except (KeyError, TypeError, ValueError):
        raise ConstellationError(f"{path}: table codes are not numeric") from None
