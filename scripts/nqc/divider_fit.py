"""Third-order fit of the divider core's transfer and the locking range it predicts
(Rategh and Lee, "Superharmonic Injection Locked Oscillators as Low Power Frequency
Dividers", section "Injection Locking", equations 17 and 18)."""

import math
import re

import numpy

from .edges import MeasurementError


def read_table(path, columns, what):
    """Rows of `columns` numbers from an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"no {what} in {path}: {error}") from error
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != columns:
            raise MeasurementError(f"{what}: line {number} of {path} has {len(fields)} fields, not {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{what}: line {number} of {path} is not numbers") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{what}: line {number} of {path} is not finite")
        rows.append(values)
    if len(rows) < 8:
        raise MeasurementError(f"{what}: {len(rows)} rows in {path}, too few")
    table = numpy.array(rows)
    if not numpy.all(numpy.diff(table[:, 0]) > 0):
        raise MeasurementError(f"{what}: the first column of {path} does not rise")
    return table


def read_sweep(path):
    """Gate voltage and half-core current of the DC sweep."""
    table = read_table(path, 2, "core sweep")
    return table[:, 0], table[:, 1]


def read_tank(path):
    """Frequency and differential tank impedance of the AC run."""
    table = read_table(path, 2, "tank impedance")
    return table[:, 0], table[:, 1]


def fit_cubic(x, y):
    """a0, a1, a2 and a3 of the least-squares cubic through (x, y)."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 4:
        raise MeasurementError("a cubic fit needs at least four points")
    if numpy.ptp(x) <= 0:
        raise MeasurementError("a cubic fit needs more than one abscissa")
    a3, a2, a1, a0 = numpy.polyfit(x, y, 3)
    return a0, a1, a2, a3


def tank_peak(frequency, impedance):
    """Resonance, peak impedance and Q from the half-power points of |Z|."""
    frequency = numpy.asarray(frequency, dtype=float)
    impedance = numpy.asarray(impedance, dtype=float)
    peak = int(numpy.argmax(impedance))
    if peak == 0 or peak == len(impedance) - 1:
        raise MeasurementError("the tank's peak lies at the end of the AC sweep")
    # parabola through the three points about the peak
    f0, f1, f2 = frequency[peak - 1:peak + 2]
    z0, z1, z2 = impedance[peak - 1:peak + 2]
    step = f1 - f0
    curvature = z0 - 2 * z1 + z2
    shift = 0.5 * (z0 - z2) / curvature if curvature < 0 else 0.0
    f_peak = f1 + shift * step
    z_peak = z1 - 0.25 * (z0 - z2) * shift
    edge = z_peak / math.sqrt(2)

    def crossing(indices):
        for first, second in zip(indices, indices[1:]):
            if (impedance[first] - edge) * (impedance[second] - edge) <= 0:
                part = (edge - impedance[first]) / (impedance[second] - impedance[first])
                return frequency[first] + part * (frequency[second] - frequency[first])
        raise MeasurementError("the tank's half-power point lies outside the AC sweep")

    below = crossing(list(range(peak, -1, -1)))
    above = crossing(list(range(peak, len(impedance))))
    return f_peak, z_peak, f_peak / (above - below)


def predicted_detuning(h_o, q, a1, a2, a3, v_i):
    """Largest |dw/w_r| with a solution, or 0 where none exists.

    Equation 17 bounds the detuning by |H_o a2 V_i / 2Q|, where sin(phi) reaches 1. The
    term under the root of equation 18 must not be negative, and it falls with
    |cos(phi)|, so the bound shrinks to where it reaches zero on the better branch."""
    if h_o <= 0 or q <= 0 or v_i < 0:
        raise MeasurementError("H_o, Q and V_i must be positive")
    if a3 == 0:
        raise MeasurementError("equation 18 needs a non-zero a3")
    bound = abs(h_o * a2 * v_i / (2 * q))
    scale = 4 / (3 * a3 * h_o)
    constant = scale * (1 - h_o * (a1 + 1.5 * a3 * v_i ** 2))
    slope = abs(scale * h_o * a2 * v_i)
    if constant >= 0:
        return bound
    if slope == 0 or -constant > slope:
        return 0.0
    cosine = -constant / slope
    return bound * math.sqrt(max(0.0, 1 - cosine ** 2))


def gap_pct(predicted_width, measured_width):
    """|predicted - measured| / measured of the range width, in percent."""
    if not measured_width > 0:
        raise MeasurementError("no measured locking range to set the prediction against")
    if predicted_width < 0:
        raise MeasurementError("a negative predicted width")
    return 100 * abs(predicted_width - measured_width) / measured_width


def worst_gap(rows):
    """The row with the largest gap; rows are (amplitude, gap) pairs."""
    if not rows:
        raise MeasurementError("no amplitude to compare")
    return max(rows, key=lambda row: row[1])


class Search:
    """End of the locked range on one side, at most `runs` lock runs.

    The detuning starts at the predicted end and grows or shrinks by `factor` until one
    run locks and one does not, then halves the bracket. The centre is taken as locked."""

    def __init__(self, start, runs=3, factor=1.5):
        if not start > 0:
            raise MeasurementError("a search needs a positive starting detuning")
        self.trial = start
        self.runs = runs
        self.factor = factor
        self.locked = 0.0
        self.unlocked = None
        self.history = []

    def done(self):
        return len(self.history) >= self.runs

    def record(self, locked):
        self.history.append((self.trial, bool(locked)))
        if locked:
            self.locked = self.trial
        else:
            self.unlocked = self.trial
        if self.unlocked is None:
            self.trial = self.trial * self.factor
        elif not any(result for _, result in self.history):
            self.trial = self.trial / self.factor
        else:
            self.trial = 0.5 * (self.locked + self.unlocked)

    def end(self):
        """(estimate, low, high) of the end; high is None where every run locked."""
        if self.unlocked is None:
            return self.locked, self.locked, None
        return 0.5 * (self.locked + self.unlocked), self.locked, self.unlocked


LOCK_LINE = re.compile(r"^fit_lock = (\S+)$", re.MULTILINE)


def parse_lock(text):
    """1 or 0 from the lock deck's log; anything else fails."""
    found = LOCK_LINE.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} lock decisions in the log, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"lock decision '{found[0]}' is not a number") from error
    if value not in (0.0, 1.0):
        raise MeasurementError(f"lock decision {found[0]} is neither 0 nor 1")
    return value == 1.0


def parse_values(text, names):
    """name = number lines of a log, every name exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} lines of {name} in the log, not one")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{name} = {found[0]} is not a number") from error
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} is not finite")
    return values
