"""Block measurements at one corner and the loop model's parameters fitted from them."""

import math
import os
import re
import subprocess
import time as clock

from . import edges, loopdeck

import nqc_loop  # noqa: E402  (model/, on the path through loopdeck)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCHES = os.path.join(ROOT, "benches")

TARGET = 4.0e9
BAND_CENTRE = 8
FINE_CENTRE = 32
DIVIDER_CODES = (6, 10)
SUSTAIN_FILES = ("divider.sp",) + tuple(f"divider_{name}.ctl" for name in (
    "coarse", "frequency", "lock", "map", "plates", "reach", "span", "sustain"))
VCTRL_SPAN = 0.1
VCTRL_MIN, VCTRL_MAX = 0.4, 1.4
EDGE_WINDOW = 4e-9
LOCK_TOLERANCE = 1e-3
# model_pfd.sp's aligned ref and fb edges, from PFD_START, one a period
PFD_START = 2e-9
PFD_PERIOD = 8e-9
PFD_CYCLES = 4

PARAMETERS = (
    "vdd", "icp_up", "icp_dn", "r_filter", "c1", "c2", "pfd_reset",
    "kvco", "vco_v0", "vco_f_band8", "vco_band_step", "vco_tune_low", "vco_tune_high",
    "vc_low_set", "vc_low_clear", "vc_high_set", "vc_high_clear",
    "vc_low_set_wide", "vc_low_clear_wide", "vc_high_set_wide", "vc_high_clear_wide",
    "det_gain", "det_offset", "det_tau",
    "div_f_free", "div_coarse_step", "div_fine_step", "div_lock_low", "div_lock_high",
    "fb_delay", "q_leads", "fb_dead", "pump_offset_charge", "retime_delay",
)


# decks and runs

def fill_deck(text, values):
    """Set the deck's .param lines to values; every name must have its line."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {re.escape(name)}=.*$", re.MULTILINE)
        if not pattern.search(text):
            raise edges.MeasurementError(f"the deck has no '.param {name}=' line")
        text = pattern.sub(f".param {name}={value}", text, count=1)
    return text


class Run:
    """One ngspice run of a model_ deck in a folder of its own."""

    def __init__(self, folder, name, deck, values, header, netlist, columns, stop, links=()):
        self.folder = os.path.join(folder, name)
        self.links = tuple(links)
        self.name = name
        self.deck = deck
        self.values = dict(values)
        self.header = header
        self.netlist = netlist
        self.columns = columns
        self.stop = stop
        self.cpu_seconds = 0.0
        self.points = None
        self.process = None
        self.log_text = ""

    def start(self):
        os.makedirs(self.folder, exist_ok=True)
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(loopdeck.SPICEINIT)
        shared = tuple((link, os.path.join(BENCHES, link)) for link in self.links)
        for link, target in (("header.spice", self.header), ("cells.spice", self.netlist)) + shared:
            path = os.path.join(self.folder, link)
            if os.path.lexists(path):
                os.remove(path)
            os.symlink(os.path.abspath(target), path)
        with open(os.path.join(BENCHES, self.deck)) as handle:
            text = fill_deck(handle.read(), self.values)
        self.deck_path = os.path.join(self.folder, self.deck)
        with open(self.deck_path, "w") as handle:
            handle.write(text)
        self.data_path = os.path.join(self.folder, self.deck.replace(".sp", ".dat"))
        if os.path.exists(self.data_path):
            os.remove(self.data_path)
        self.log_path = os.path.join(self.folder, "ngspice.log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-b", self.deck], cwd=self.folder, stdout=self.log, stderr=subprocess.STDOUT
        )

    def log_problem(self, text):
        # the varactor model's cosh range message is harmless, as in the lock bench
        for marker in ("fatal", "singular matrix", "Timestep too small", "aborted", "Error on line"):
            if marker in text:
                return marker
        return None

    def reaped(self, status, usage):
        self.log.close()
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        with open(self.log_path) as handle:
            self.log_text = handle.read()
        if code != 0:
            raise edges.MeasurementError(f"ngspice exited with {code}, see {self.log_path}")
        problem = self.log_problem(self.log_text)
        if problem:
            raise edges.MeasurementError(f"ngspice reported '{problem}', see {self.log_path}")
        if self.stop:
            match = re.search(r"Transient timepoints\s*=\s*(\d+)", self.log_text)
            if not match:
                raise edges.MeasurementError(f"no time-point count in {self.log_path}")
            self.points = int(match.group(1))

    def waves(self):
        time, columns = edges.read_columns(self.data_path, self.columns)
        if self.stop and time[-1] < self.stop * (1 - 1e-6):
            raise edges.MeasurementError(f"{self.name} stopped at {time[-1]:.4e} s of {self.stop:.4e} s")
        return time, columns


class SteppedRun(Run):
    """A run of the divider bench's deck, which finds its operating point by
    source stepping; a singular matrix in a step counts only if stepping
    does not complete."""

    def log_problem(self, text):
        completed = text.find("Source stepping completed")
        return super().log_problem(text if completed < 0 else text[completed:])

    def reaped(self, status, usage):
        super().reaped(status, usage)
        points = re.search(r"^Transient timepoints\s*=\s*(\d+)", self.log_text, re.MULTILINE)
        simulated = re.search(r"^simulated_ns = (\S+)\s*$", self.log_text, re.MULTILINE)
        if not (points and simulated):
            raise edges.MeasurementError(f"no time-point count or simulated time in {self.log_path}")
        self.points = int(points.group(1))
        self.stop = float(simulated.group(1)) * 1e-9


class Pool:
    """Runs at most `slots` ngspice processes at once."""

    def __init__(self, slots=2):
        self.slots = slots
        self.queue = []
        self.running = {}
        self.done = []

    def submit(self, run, urgent=False):
        if urgent:
            self.queue.insert(0, run)
        else:
            self.queue.append(run)
        self._fill()
        return run

    def _fill(self):
        while self.queue and len(self.running) < self.slots:
            run = self.queue.pop(0)
            run.start()
            self.running[run.process.pid] = run

    def wait(self, run):
        # each process is reaped by its own pid, so a caller's other children are left alone
        while run not in self.done:
            if not self.running:
                raise edges.MeasurementError(f"{run.name} was never started")
            finished = None
            for pid in list(self.running):
                reaped, status, usage = os.wait4(pid, os.WNOHANG)
                if reaped == pid:
                    finished = self.running.pop(pid)
                    break
            if finished is None:
                clock.sleep(0.05)
                continue
            self.done.append(finished)
            try:
                finished.reaped(status, usage)
            finally:
                self._fill()
        return run

    def close(self):
        for run in list(self.running.values()):
            run.process.kill()
            run.process.wait()
            run.log.close()
        self.running.clear()
        self.queue.clear()


# waveform measurements

def difference(first, second):
    return [a - b for a, b in zip(first, second)]


def window_frequency(edge_times, start, stop):
    """Frequency of the edges between start and stop, by a least-squares
    fit of edge time against edge number."""
    found = [edge for edge in edge_times if start <= edge <= stop]
    return edges.train_frequency(found, f"edges between {start:.3e} and {stop:.3e} s")


def circular_mean(fractions):
    """Mean of phases given as fractions of a cycle, in [0, 1)."""
    if not fractions:
        raise edges.MeasurementError("no edges for a phase")
    x = sum(math.cos(2 * math.pi * value) for value in fractions)
    y = sum(math.sin(2 * math.pi * value) for value in fractions)
    if math.hypot(x, y) < 0.5 * len(fractions):
        raise edges.MeasurementError("the phase wanders over the window")
    return (math.atan2(y, x) / (2 * math.pi)) % 1.0


def edge_phase(later, reference, frequency, start, stop):
    """Mean delay of the `later` edges in the window after the reference edge
    before each, as a fraction of the reference cycle (1 / frequency)."""
    _, fractions = edge_phases(later, reference, frequency, start, stop)
    return circular_mean([value % 1.0 for value in fractions])


def edge_phases(later, reference, frequency, start, stop):
    """Times and delays of each `later` edge in the window after the reference
    edge before it, as fractions of the reference cycle, unwrapped about their mean."""
    moments, fractions = [], []
    for edge in later:
        if not start <= edge <= stop:
            continue
        before = [ref for ref in reference if ref <= edge]
        if before:
            moments.append(edge)
            fractions.append(((edge - before[-1]) * frequency) % 1.0)
    centre = circular_mean(fractions)
    return moments, [centre + wrap_half(value - centre) for value in fractions]


def settled_value(moments, values, start, longest=20e-9, tolerance=2e-4):
    """Final value of a first-order settling that began at `start`: values
    fitted by v + a exp(-(t - start) / tau), tau searched on a grid and refined.
    A record still moving by more than `tolerance` with tau at `longest` fails."""
    if len(moments) < 4:
        raise edges.MeasurementError("too few points for a settling fit")

    def fit(tau):
        shape = [math.exp(-(moment - start) / tau) for moment in moments]
        count = len(values)
        mean_shape = sum(shape) / count
        mean_value = sum(values) / count
        spread = sum((x - mean_shape) ** 2 for x in shape)
        amplitude = 0.0 if spread < 1e-30 else sum(
            (x - mean_shape) * (y - mean_value) for x, y in zip(shape, values)) / spread
        final = mean_value - amplitude * mean_shape
        residual = sum((final + amplitude * x - y) ** 2 for x, y in zip(shape, values))
        return residual, final, tau, amplitude

    grid = []
    tau = 0.1e-9
    while tau <= longest * 1.0001:
        grid.append(fit(tau))
        tau *= 1.05
    best = min(grid, key=lambda entry: entry[0])
    low, high = best[2] / 1.05, best[2] * 1.05
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if fit(first)[0] < fit(second)[0]:
            high = second
        else:
            low = first
    best = min(best, fit(0.5 * (low + high)), key=lambda entry: entry[0])
    _, final, tau, amplitude = best
    remaining = abs(amplitude) * math.exp(-(moments[-1] - start) / tau)
    if remaining > max(0.5 * (max(values) - min(values)), tolerance) and tau > longest / 1.1:
        raise edges.MeasurementError("the phase does not settle within the window")
    return final


def wrap_half(cycles):
    """A phase difference in cycles, wrapped into (-0.5, 0.5]."""
    return cycles - math.ceil(cycles - 0.5)


def line_slope(xs, ys):
    if len(xs) < 2 or len(xs) != len(ys):
        raise edges.MeasurementError("a slope needs two or more points")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise edges.MeasurementError("a slope needs two different abscissae")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread


def crossing_values(signal, probe, threshold, rising):
    """Values of `probe` where `signal` crosses threshold, rising or falling."""
    found = []
    for index in range(1, len(signal)):
        before, after = signal[index - 1], signal[index]
        if (rising and before < threshold <= after) or (not rising and before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            found.append(probe[index - 1] + fraction * (probe[index] - probe[index - 1]))
    return found


def falling_edges(time, values, threshold):
    return edges.rising_edges(time, [-value for value in values], -threshold)


# vco

def band_step(f_low_code, f_high_code, low_code, high_code):
    """Mean band step from two bands at one vctrl; a higher code is a lower frequency."""
    if high_code <= low_code:
        raise edges.MeasurementError("the second band must have the higher code")
    step = (f_low_code - f_high_code) / (high_code - low_code)
    if step <= 0:
        raise edges.MeasurementError(f"band step {step:.4g} Hz is not positive")
    return step


def tuning_ends(f_floor, f_middle, f_ceiling, kvco, v0, middle):
    """The VCO's frequency at vctrl 0 and vdd against its linear line through the
    lock point, as offsets from the frequency at v0. The line leaves the tuning
    curve at v0 + offset / kvco, where the varactor saturates."""
    if not f_floor < f_middle < f_ceiling:
        raise edges.MeasurementError(
            f"the vco does not rise with vctrl: {f_floor:.6g}, {f_middle:.6g} and {f_ceiling:.6g} Hz at 0, mid-supply and vdd"
        )
    if kvco <= 0:
        raise edges.MeasurementError(f"Kvco {kvco:.4g} Hz/V is not positive")
    shift = kvco * (v0 - middle)
    return f_floor - f_middle - shift, f_ceiling - f_middle - shift


def choose_band(f_centre, step, target=TARGET):
    """The band whose frequency at the centre vctrl lies nearest the target,
    from band 8's frequency there."""
    if step <= 0:
        raise edges.MeasurementError(f"band step {step:.4g} Hz is not positive")
    return min(max(BAND_CENTRE + math.floor((f_centre - target) / step + 0.5), 0), 15)


def _solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise edges.MeasurementError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def vco_curve(levels, frequencies, moments):
    """Frequency and Kvco against vctrl from four runs at three or four vctrl
    levels: f = a + b v + c v^2 + r (t - t_last), with r a linear start-up
    drift that is taken out to the last run's time."""
    if not len(levels) == len(frequencies) == len(moments) == 4:
        raise edges.MeasurementError("the vco fit needs four runs")
    if max(levels) - min(levels) < 0.05:
        raise edges.MeasurementError("the vco runs span less than 50 mV of vctrl")
    matrix = [[1.0, level, level * level, moment - moments[-1]] for level, moment in zip(levels, moments)]
    a, b, c, _ = _solve(matrix, list(frequencies))

    def value(v):
        return a + b * v + c * v * v

    def slope(v):
        return b + 2 * c * v

    if slope(min(levels)) <= 0 or slope(max(levels)) <= 0:
        raise edges.MeasurementError(
            f"Kvco {slope(min(levels)):.4g} to {slope(max(levels)):.4g} Hz/V is not positive over the runs"
        )
    return value, slope


def vco_lock(levels, frequencies, moments, target=TARGET, reach=VCTRL_SPAN):
    """Lock vctrl and Kvco there, from the fitted curve; the lock point may lie
    at most `reach` outside the runs' vctrl."""
    value, slope = vco_curve(levels, frequencies, moments)
    low, high = min(levels), max(levels)
    vctrl = 0.5 * (low + high)
    for _ in range(30):
        gain = slope(vctrl)
        if gain <= 0 or not low - reach <= vctrl <= high + reach:
            raise edges.MeasurementError(f"no lock point within {reach} V of the runs ({low:.3f} to {high:.3f} V)")
        vctrl -= (value(vctrl) - target) / gain
    if not low - reach <= vctrl <= high + reach or abs(value(vctrl) - target) > 1e3:
        raise edges.MeasurementError(f"no lock point within {reach} V of the runs ({low:.3f} to {high:.3f} V)")
    return slope(vctrl), vctrl


# divider

def divider_steps(f_i_first, f_q_first, f_i_second, f_q_second, codes):
    """Free-running frequency at coarse 8 and fine 32, coarse and fine steps
    from the divider run: first segment i at (coarse_i, 32) and q at
    (coarse_q, 32), second i at (coarse_i, fine_i) and q at (coarse_q, fine_q).
    Higher codes are lower frequencies. The coarse step is the mean over the
    codes between the two, and coarse 8 lies on that line."""
    coarse_i, coarse_q, fine_i, fine_q = codes
    coarse = (f_i_first - f_q_first) / (coarse_q - coarse_i)
    fine = 0.5 * ((f_i_second - f_i_first) / (FINE_CENTRE - fine_i) + (f_q_first - f_q_second) / (fine_q - FINE_CENTRE))
    if coarse <= 0 or fine <= 0:
        raise edges.MeasurementError(f"divider steps {coarse:.4g} and {fine:.4g} Hz are not both positive")
    return f_i_first - coarse * (BAND_CENTRE - coarse_i), coarse, fine


def lock_range(output_frequencies, phases, free_frequency):
    """Adler's sin(theta) = (f_inj/2 - f_free) / f_lock fitted to the output
    lag theta at several injection frequencies. For a divide-by-2 theta is the
    lag of the output's second harmonic against the injection, in radians of
    the injection. The slope gives f_lock cos(theta), and the mean detuning
    gives theta."""
    slope = line_slope(output_frequencies, phases)
    if slope <= 0:
        raise edges.MeasurementError(
            f"the divider's lag falls as the injection rises ({slope:.4g} rad/Hz), against Adler's relation"
        )
    detuning = sum(output_frequencies) / len(output_frequencies) - free_frequency
    return math.sqrt(1 / slope ** 2 + detuning ** 2)


def sustained_range(log_text):
    """The divider bench's sustained range below and above the free-running
    frequency, as shares, from its printed figures. The run must have held
    both dividers at their own free-running frequency."""
    if "did not hold at its own free-running frequency" in log_text:
        raise edges.MeasurementError("a divider did not hold at its own free-running frequency in the staircase")
    shares = []
    for side in ("low", "high"):
        found = re.findall(rf"^sustained_{side}_pct = (\S+)\s*$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise edges.MeasurementError(f"{len(found)} lines of sustained_{side}_pct in the staircase run")
        try:
            share = float(found[0]) / 100
        except ValueError as error:
            raise edges.MeasurementError(f"sustained_{side}_pct: {error}") from error
        if not (math.isfinite(share) and share > 0):
            raise edges.MeasurementError(f"sustained_{side}_pct is {found[0]}, no range on that side")
        shares.append(share)
    return tuple(shares)


def iq_spacing(i_edges, q_edges, frequency, start, stop):
    """I-to-Q rising-edge spacing in degrees of the output."""
    return 360 * edge_phase(q_edges, i_edges, frequency, start, stop)


def q_leads(spacing):
    if abs(spacing - 90) < 30:
        return 0
    if abs(spacing - 270) < 30:
        return 1
    raise edges.MeasurementError(f"I-to-Q spacing {spacing:.1f} degrees is near neither 90 nor 270")


# filter

def filter_admittance(frequency, resistance, c1, c2, shunt=0.0):
    omega = 2 * math.pi * frequency
    return shunt + 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * resistance * c1)


def fit_filter(frequencies, admittances, tolerance=0.03):
    """R, C1 and C2 of R + C1 in series with C2 in shunt, and a shunt
    conductance, fitted to the admittance at vctrl by Gauss-Newton on the
    logarithms of R, C1 and C2 and on the conductance in uS."""
    if len(frequencies) < 4 or len(frequencies) != len(admittances):
        raise edges.MeasurementError("the filter fit needs four or more frequencies")
    pairs = sorted(zip(frequencies, admittances))
    (f_low, y_low), (f_high, y_high) = pairs[0], pairs[-1]
    total = y_low.imag / (2 * math.pi * f_low)
    c2 = y_high.imag / (2 * math.pi * f_high) * 0.5
    if total <= 0 or c2 <= 0 or y_high.real <= 0:
        raise edges.MeasurementError("the admittance at vctrl is not that of a loop filter")
    guess = [math.log(1 / y_high.real), math.log(max(total - c2, c2)), math.log(c2), 0.0]

    def values(point):
        return [math.exp(value) for value in point[:3]] + [point[3] * 1e-6]

    def residuals(point):
        out = []
        for frequency, measured in pairs:
            error = (filter_admittance(frequency, *values(point)) - measured) / abs(measured)
            out.extend((error.real, error.imag))
        return out

    size = len(guess)
    for _ in range(60):
        base = residuals(guess)
        jacobian = []
        for index in range(size):
            moved = list(guess)
            moved[index] += 1e-6
            jacobian.append([(a - b) / 1e-6 for a, b in zip(residuals(moved), base)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(size)] for i in range(size)]
        gradient = [-sum(a * b for a, b in zip(jacobian[i], base)) for i in range(size)]
        step = _solve(normal, gradient)
        step = [max(min(value, 1.0), -1.0) for value in step]
        guess = [a + b for a, b in zip(guess, step)]
        if max(abs(value) for value in step) < 1e-9:
            break
    errors = residuals(guess)
    worst = max(abs(complex(a, b)) for a, b in zip(errors[::2], errors[1::2]))
    if worst > tolerance:
        raise edges.MeasurementError(f"the admittance at vctrl misses R, C1, C2 by {100 * worst:.1f}%")
    return tuple(values(guess))


def read_admittance(path):
    frequencies, admittances = [], []
    try:
        handle = open(path)
    except OSError as error:
        raise edges.MeasurementError(f"cannot read {path}: {error}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise edges.MeasurementError(f"{path}:{number}: {len(fields)} fields, expected 3")
            try:
                frequency, real, imaginary = (float(field) for field in fields)
            except ValueError as error:
                raise edges.MeasurementError(f"{path}:{number}: {error}") from error
            if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
                raise edges.MeasurementError(f"{path}:{number}: not a finite number")
            frequencies.append(frequency)
            admittances.append(complex(real, imaginary))
    return frequencies, admittances


def pump_currents(log_text):
    """Up and down currents into vctrl, each less the idle current."""
    found = {}
    for kind, value in re.findall(r"^current (idle|up|down) (\S+)\s*$", log_text, re.MULTILINE):
        try:
            found[kind] = float(value)
        except ValueError as error:
            raise edges.MeasurementError(f"pump current '{value}' is not a number") from error
    missing = {"idle", "up", "down"} - set(found)
    if missing:
        raise edges.MeasurementError(f"no pump current for {', '.join(sorted(missing))}")
    up = found["up"] - found["idle"]
    down = found["idle"] - found["down"]
    if up <= 0 or down <= 0:
        raise edges.MeasurementError(f"pump currents {up:.4g} and {down:.4g} A are not both positive")
    return up, down


# pfd, feedback divider, window

def reset_pulse(time, up, down, threshold, after):
    """Time that up and dn are both high, for the first pulse pair after `after`."""
    up_rise = [edge for edge in edges.rising_edges(time, up, threshold) if edge > after]
    down_rise = [edge for edge in edges.rising_edges(time, down, threshold) if edge > after]
    if not up_rise or not down_rise:
        raise edges.MeasurementError("no up or dn pulse after the start")
    both = max(up_rise[0], down_rise[0])
    up_fall = [edge for edge in falling_edges(time, up, threshold) if edge > up_rise[0]]
    down_fall = [edge for edge in falling_edges(time, down, threshold) if edge > down_rise[0]]
    if not up_fall or not down_fall:
        raise edges.MeasurementError("an up or dn pulse does not end")
    width = min(up_fall[0], down_fall[0]) - both
    if width <= 0:
        raise edges.MeasurementError("up and dn are never high together")
    return width


def offset_charge(time, vctrl, node, c1, c2, moments):
    """Net pump charge per comparison with ref and fb aligned, positive up:
    the change of C1 v(nz) + C2 v(vctrl) from the first moment to the last,
    over the comparisons between them."""
    if len(moments) < 2 or any(later <= earlier for earlier, later in zip(moments, moments[1:])):
        raise edges.MeasurementError("offset charge needs at least two moments in order")
    charge = [c1 * edges.value_at(time, node, moment) + c2 * edges.value_at(time, vctrl, moment)
              for moment in (moments[0], moments[-1])]
    return (charge[1] - charge[0]) / (len(moments) - 1)


def feedback_delay(time, clock, stages, output, threshold):
    """ck_i to fb delay, traced back from the last fb rising edge through the
    rising edge of each ripple stage (last stage first) to its ck_i edge."""
    found = edges.rising_edges(time, output, threshold)
    if not found:
        raise edges.MeasurementError("fb never rises")
    moment = found[-1]
    for signal in list(stages) + [clock]:
        earlier = [edge for edge in edges.rising_edges(time, signal, threshold) if edge < moment]
        if not earlier:
            raise edges.MeasurementError("the ripple trace found no earlier edge")
        moment = earlier[-1]
    return found[-1] - moment


def release_delay(time, clock, outputs, threshold, longest=2e-9):
    """The retimer's release delay: from each output's one falling edge back
    to the last rising clock edge before it, the later of the outputs. An
    output that falls more than `longest` after its clock edge was not
    clocked there."""
    rising = edges.rising_edges(time, clock, threshold)
    delays = []
    for name, values in outputs.items():
        falls = falling_edges(time, values, threshold)
        if len(falls) != 1:
            raise edges.MeasurementError(f"{name} falls {len(falls)} times, expected once")
        earlier = [edge for edge in rising if edge < falls[0]]
        if not earlier or falls[0] - earlier[-1] > longest:
            raise edges.MeasurementError(f"{name} does not fall within {longest * 1e9:g} ns of a clock edge")
        delays.append(falls[0] - earlier[-1])
    if not delays:
        raise edges.MeasurementError("no retimer output to measure")
    return max(delays)


def window_thresholds(time, vctrl, vc_low, vc_high, wide, threshold):
    """Set and clear levels of both comparators with wide low and high: the
    vctrl at which each output rises (set) and falls (clear)."""
    result = {}
    for setting, suffix in ((0, ""), (1, "_wide")):
        keep = [index for index, level in enumerate(wide) if (level > threshold) == bool(setting)]
        if len(keep) < 2:
            raise edges.MeasurementError(f"no samples with wide {setting}")
        part = lambda values: [values[index] for index in keep]  # noqa: E731
        sub_vctrl = part(vctrl)
        for name, signal in (("vc_low", vc_low), ("vc_high", vc_high)):
            rises = crossing_values(part(signal), sub_vctrl, threshold, True)
            falls = crossing_values(part(signal), sub_vctrl, threshold, False)
            if len(rises) != 1 or len(falls) != 1:
                raise edges.MeasurementError(
                    f"{name} with wide {setting}: {len(rises)} rises and {len(falls)} falls, expected one each"
                )
            result[f"{name}_set{suffix}"] = rises[0]
            result[f"{name}_clear{suffix}"] = falls[0]
    for suffix in ("", "_wide"):
        order = [result[f"{name}{suffix}"] for name in ("vc_low_set", "vc_low_clear", "vc_high_clear", "vc_high_set")]
        if order != sorted(order):
            raise edges.MeasurementError(f"window thresholds{suffix} are out of order")
    return result


# detector

def bin_means(time, values, width, start, stop):
    means = []
    left = start
    while left + width <= stop * (1 + 1e-9):
        means.append(edges.mean_between(time, values, left, min(left + width, time[-1])))
        left += width
    return means


def averager_delay(time, driven, averaged, settled_from, width=1e-9):
    """Mean delay of the averager, the first moment of its step response:
    the area between its input and output over the input's step, with the
    tail past the record extended by its own decay."""
    stop = time[-1]
    final = edges.mean_between(time, driven, settled_from, stop)
    start_level = averaged[0]
    step = final - start_level
    if abs(step) < 5e-3:
        raise edges.MeasurementError(f"the averager's input step of {step * 1e3:.2f} mV is too small")
    area = edges.mean_between(time, difference(driven, averaged), time[0], stop) * (stop - time[0])
    tail = bin_means(time, averaged, width, settled_from, stop)
    errors = [final - value for value in tail]
    if any(error / step <= 0 for error in errors):
        raise edges.MeasurementError("the averager overshoots its input")
    logs = [math.log(error / step) for error in errors]
    centres = [settled_from + (index + 0.5) * width for index in range(len(tail))]
    decay = -1 / line_slope(centres, logs) if line_slope(centres, logs) < 0 else None
    if decay is None:
        raise edges.MeasurementError("the averager's output does not settle")
    return area / step + errors[-1] / step * decay


def detector_gain(level_below, level_above, below, above):
    if above <= below:
        raise edges.MeasurementError("the second spacing must be the larger")
    gain = (level_above - level_below) / (above - below)
    if gain <= 0:
        raise edges.MeasurementError(f"detector gain {gain:.4g} V/deg is not positive")
    # spacing error that the averaged difference reads as zero
    null = -(level_below + (90 - below) * gain) / gain
    return gain, null


# logic around the model

LOCK_TIME = re.compile(r"^lock_time_us = (\S+)$", re.MULTILINE)


class NotLocked(edges.MeasurementError):
    """The lock-time bench ran, and the calibration did not lock."""


NOT_LOCKED = re.compile(r"^FATAL: .*\block_time: (not locked within .*)$", re.MULTILINE)


def lock_time_miss(text):
    """The lock-time bench's one report that the calibration did not lock,
    or None for any other outcome."""
    found = NOT_LOCKED.findall(text)
    return found[0].strip() if len(found) == 1 else None


def parse_lock_time(text):
    """The one lock_time_us figure of nqc_lock_time_tb, in us."""
    if re.search(r"\b(FATAL|ERROR|Error)\b", text) or "$fatal" in text:
        raise edges.MeasurementError("the lock-time bench reported an error")
    found = LOCK_TIME.findall(text)
    if len(found) != 1:
        raise edges.MeasurementError(f"{len(found)} lock_time_us lines, expected one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise edges.MeasurementError(f"lock_time_us '{found[0]}' is not a number") from error
    if not math.isfinite(value) or value <= 0:
        raise edges.MeasurementError(f"lock_time_us {value} is not a positive time")
    return value


# the logic bench's parameter ranges, which every corner's fit must lie in

RANGES = os.path.join(BENCHES, "logic", "ranges.txt")
# the logic bench sets band 8 at this vctrl, and the fit at its own lock point
RANGE_V0 = 0.9
RANGE_NAMES = (
    "vdd", "icp_r", "icp_mismatch", "r_filter", "c1", "c2", "pfd_reset", "pump_offset_charge",
    "kvco", "vco_f_band8", "vco_band_step", "vco_tune_low", "vco_tune_high",
    "div_tracking", "div_coarse_ratio", "div_fine_step", "div_lock_low", "div_lock_high", "fb_delay", "retime_delay",
    "vc_low_set", "vc_low_clear", "vc_high_set", "vc_high_clear",
    "vc_low_set_wide", "vc_low_clear_wide", "vc_high_set_wide", "vc_high_clear_wide",
    "det_gain", "det_tau",
)


def read_ranges(path=RANGES):
    """The table of ranges, NAME LOW HIGH a line, with every name of RANGE_NAMES
    exactly once and nothing else."""
    try:
        handle = open(path)
    except OSError as error:
        raise edges.MeasurementError(f"cannot read the range table: {error}") from error
    ranges = {}
    with handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 3:
                raise edges.MeasurementError(f"{path}:{number}: {len(fields)} fields, expected NAME LOW HIGH")
            name = fields[0]
            try:
                low, high = float(fields[1]), float(fields[2])
            except ValueError as error:
                raise edges.MeasurementError(f"{path}:{number}: {error}") from error
            if name not in RANGE_NAMES:
                raise edges.MeasurementError(f"{path}:{number}: unknown parameter {name}")
            if name in ranges:
                raise edges.MeasurementError(f"{path}:{number}: {name} given twice")
            if not (math.isfinite(low) and math.isfinite(high) and low < high):
                raise edges.MeasurementError(f"{path}:{number}: {name} has no range from {low} to {high}")
            ranges[name] = (low, high)
    missing = [name for name in RANGE_NAMES if name not in ranges]
    if missing:
        raise edges.MeasurementError(f"{path}: no range for {', '.join(missing)}")
    return ranges


def coverage(parameters):
    """The fitted parameters as the logic bench sets them: the pump current
    times the filter resistor, the pump's mismatch, band 8 and the tuning ends
    at RANGE_V0, and the divider's tracking and coarse step against half the
    VCO's band 8 frequency and band step."""
    kvco = parameters["kvco"]
    shift = kvco * (RANGE_V0 - parameters["vco_v0"])
    f_band8 = parameters["vco_f_band8"] + shift
    values = {name: parameters[name] for name in RANGE_NAMES if name in parameters}
    values.update({
        "icp_r": parameters["icp_up"] * parameters["r_filter"],
        "icp_mismatch": parameters["icp_dn"] / parameters["icp_up"] - 1,
        "vco_f_band8": f_band8,
        "vco_tune_low": parameters["vco_tune_low"] - shift,
        "vco_tune_high": parameters["vco_tune_high"] - shift,
        "div_tracking": parameters["div_f_free"] / (0.5 * f_band8) - 1,
        "div_coarse_ratio": parameters["div_coarse_step"] / (0.5 * parameters["vco_band_step"]),
    })
    return values


def ranges_outside(values, ranges):
    """Each fitted value outside its range, named; a missing value fails."""
    missing = [name for name in RANGE_NAMES if name not in values]
    if missing:
        raise edges.MeasurementError(f"no fitted value for {', '.join(missing)}")
    outside = []
    for name in RANGE_NAMES:
        value = values[name]
        low, high = ranges[name]
        if not (math.isfinite(value) and low <= value <= high):
            outside.append(f"{name} = {value:.6g} outside {low:.6g} to {high:.6g}")
    return outside


# plusargs

def format_plusargs(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise edges.MeasurementError(f"no value for {', '.join(missing)}")
    lines = []
    for name in PARAMETERS:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise edges.MeasurementError(f"{name} is not finite")
        lines.append(f"+{name}={value:.9g}")
    return "\n".join(lines) + "\n"


def read_plusargs(path):
    try:
        return nqc_loop.read_plusargs(path)
    except nqc_loop.LoopError as error:
        raise edges.MeasurementError(str(error)) from error


# Kvco with the loop's own loads: the vco with the divider pair and the output
# buffers on its tank, at four vctrl levels about the expected lock point

LOCKED_VCO_DECK = "model_vco.sp"
LOCKED_VCO_COLUMNS = ["tank_p", "tank_n", "i_p", "i_n", "q_p", "q_n", "vctrl"]
LOCKED_VCO_STOP = 37e-9


def locked_vco_values(band, centre):
    centre = min(max(centre, 0.5 + VCTRL_SPAN), 1.3 - VCTRL_SPAN)
    levels = [centre, centre + VCTRL_SPAN, centre - VCTRL_SPAN]
    return {"band": band, "fine": FINE_CENTRE, "vc1": f"{levels[0]:.4f}", "vc2": f"{levels[1]:.4f}",
            "vc3": f"{levels[2]:.4f}", "first": "16n", "segment": "7n"}


def locked_vco_lock(points):
    """Kvco as the local slope at the lock point, and the lock point, from
    oscillator_points of a LOCKED_VCO_DECK run."""
    return vco_lock(points["vctrl"], points["vco"], points["moments"], reach=VCTRL_SPAN / 2)


# the whole measurement

def measure(header, netlist, folder, vdd, corner, runs=None, staircase=False):
    """Every parameter of nqc_loop_model at this corner, plus lock_band and
    lock_vctrl, the band and vctrl where the VCO with its divider pair runs
    at 4.0 GHz. Each run is appended to `runs` when a list is given. With
    staircase the divider's range on each side comes from the divider
    bench's sustained range, and otherwise both sides take Adler's fit."""
    supply = float(vdd)
    middle = supply / 2
    threshold = supply / 2
    # ngspice processes at once; NQC_SPICE_SLOTS lowers it on a shared machine
    pool = Pool(int(os.environ.get("NQC_SPICE_SLOTS", "2")))
    made = [] if runs is None else runs

    def run(name, deck, values, columns, stop, urgent=False, links=(), kind=Run):
        job = kind(folder, name, deck, values, header, netlist, columns, stop, links)
        made.append(job)
        return pool.submit(job, urgent)

    try:
        # vco with its divider pair at band 8, and the vco alone either side of it for the step
        def locked_run(band, centre, name):
            return run(name, LOCKED_VCO_DECK, locked_vco_values(band, centre), LOCKED_VCO_COLUMNS, LOCKED_VCO_STOP,
                       urgent=True)

        # the divider bench's own deck and staircase, the longest run, so it starts first
        if staircase:
            sustain = run("divider_sustain", "model_divider_sustain.sp", {}, [], 0, urgent=True,
                          links=SUSTAIN_FILES, kind=SteppedRun)
        job = locked_run(BAND_CENTRE, middle, f"vco_band{BAND_CENTRE}_divider")
        band_runs = {
            band: run(f"vco_band{band}", "model_vco_band.sp", {"band": band, "vc": f"{middle:.4f}", "stop": "16n"},
                      ["tank_p", "tank_n"], 16e-9)
            for band in (BAND_CENTRE - 1, BAND_CENTRE + 1)
        }
        # band 8 alone at both rails, where the varactor has saturated, and at mid-supply
        rail_runs = {
            name: run(f"vco_band{BAND_CENTRE}_{name}", "model_vco_band.sp",
                      {"band": BAND_CENTRE, "vc": f"{level:.4f}", "stop": "16n"}, ["tank_p", "tank_n"], 16e-9)
            for name, level in (("floor", 0.0), ("middle", middle), ("ceiling", supply))
        }
        detector = run("detector", "model_detector.sp", {"stop": "30n"},
                       ["xor_iq_below", "xor_iqb_below", "avg_iq_below", "avg_iqb_below",
                        "xor_iq_above", "xor_iqb_above", "avg_iq_above", "avg_iqb_above",
                        "qerr_below", "qerr_above"], 30e-9)
        # coarse 6 and 10 rather than 8 and 9: the drawn bank's plate wiring shrinks its small
        # bits' steps, so the mean step over the codes around the band differs from the lsb's
        divider = run("divider", "model_divider.sp",
                      {"coarse_i": DIVIDER_CODES[0], "coarse_q": DIVIDER_CODES[1], "fine_i_a": 32, "fine_i_b": 0, "fine_q_a": 32,
                       "fine_q_b": 63, "first": "12n", "segment": "6n"},
                      ["i_p", "i_n", "q_p", "q_n"], 18e-9)
        window = run("window", "model_window.sp", {}, ["vctrl", "vc_low", "vc_high", "wide"], 8e-6)
        pfd = run("pfd", "model_pfd.sp", {"vlock": f"{middle:.4f}", "cycles": PFD_CYCLES,
                                          "start": f"{PFD_START:.6g}", "period": f"{PFD_PERIOD:.6g}"},
                  ["up", "dn", "vctrl", "nz"], PFD_START + PFD_CYCLES * PFD_PERIOD)
        tspc = run("tspc", "model_tspc.sp", {"stop": "14n"}, ["ck_i", "q1", "q2", "q3", "fb"], 14e-9)
        retimer = run("retimer", "model_retimer.sp", {"stop": "16n"}, ["ref", "hold", "fb_rst"], 16e-9)

        frequencies = {}
        for band, band_job in band_runs.items():
            time, waves = pool.wait(band_job).waves()
            tank = edges.rising_edges(time, difference(waves["tank_p"], waves["tank_n"]), 0.0)
            frequencies[band] = window_frequency(tank, time[-1] - EDGE_WINDOW, time[-1])
        step = band_step(frequencies[BAND_CENTRE - 1], frequencies[BAND_CENTRE + 1], BAND_CENTRE - 1, BAND_CENTRE + 1)
        for name, rail_job in rail_runs.items():
            time, waves = pool.wait(rail_job).waves()
            tank = edges.rising_edges(time, difference(waves["tank_p"], waves["tank_n"]), 0.0)
            frequencies[name] = window_frequency(tank, time[-1] - EDGE_WINDOW, time[-1])

        # band 8's run gives the vco curve; its dividers count only where band 8 is chosen,
        # since at another band they sit up to two coarse codes from the vco
        vco = oscillator_points(pool.wait(job), need_dividers=False)
        value, slope = vco_curve(vco["vctrl"], vco["vco"], vco["moments"])
        band = choose_band(value(middle), step)
        vctrl_lock = None
        if vco["locked"]:
            try:
                kvco, vctrl_lock = locked_vco_lock(vco)
            except edges.MeasurementError:
                pass
        if band != BAND_CENTRE or vctrl_lock is None:
            # again at the chosen band, centred where band 8's curve puts its lock point
            centre = middle + (TARGET + step * (band - BAND_CENTRE) - value(middle)) / slope(middle)
            job = locked_run(band, centre, f"vco_band{band}_divider_again")
            vco = oscillator_points(pool.wait(job))
            kvco, vctrl_lock = locked_vco_lock(vco)
        if not VCTRL_MIN <= vctrl_lock <= VCTRL_MAX:
            raise edges.MeasurementError(f"lock point {vctrl_lock:.3f} V at band {band} lies outside the pump's range")

        # pump and filter at the lock point
        pump = run("pump", "model_pump.sp", {"vlock": f"{vctrl_lock:.4f}", "band": band}, [], 0, urgent=True)

        tune_low, tune_high = tuning_ends(frequencies["floor"], frequencies["middle"], frequencies["ceiling"],
                                          kvco, vctrl_lock, middle)

        # divider steps, then its locking range from the locked phases
        time, waves = pool.wait(divider).waves()
        segment_end = 12e-9
        i_edges = edges.rising_edges(time, difference(waves["i_p"], waves["i_n"]), 0.0)
        q_edges = edges.rising_edges(time, difference(waves["q_p"], waves["q_n"]), 0.0)
        free, coarse_step, fine_step = divider_steps(
            window_frequency(i_edges, segment_end - EDGE_WINDOW, segment_end),
            window_frequency(q_edges, segment_end - EDGE_WINDOW, segment_end),
            window_frequency(i_edges, time[-1] - EDGE_WINDOW, time[-1]),
            window_frequency(q_edges, time[-1] - EDGE_WINDOW, time[-1]),
            (*DIVIDER_CODES, 0, 63),
        )
        free_at_band = free - coarse_step * (band - BAND_CENTRE)
        lock_half_width = lock_range(vco["locked_output"], vco["locked_phase"], free_at_band)
        lock_low = lock_high = lock_half_width
        if staircase:
            pool.wait(sustain)
            sustained_low, sustained_high = sustained_range(sustain.log_text)
            lock_low, lock_high = sustained_low * free_at_band, sustained_high * free_at_band

        # detector
        time, waves = pool.wait(detector).waves()
        means = {}
        delays = []
        for side in ("below", "above"):
            driven = difference(waves[f"xor_iq_{side}"], waves[f"xor_iqb_{side}"])
            averaged = difference(waves[f"avg_iq_{side}"], waves[f"avg_iqb_{side}"])
            means[side] = edges.mean_between(time, driven, time[-1] - 8e-9, time[-1])
            delays.append(averager_delay(time, driven, averaged, time[-1] - 10e-9))
        gain, null = detector_gain(means["below"], means["above"], 88, 92)
        if waves["qerr_below"][-1] > threshold or waves["qerr_above"][-1] < threshold:
            raise edges.MeasurementError("qerr with chop 0 is not 0 at 88 and 1 at 92 degrees")

        time, waves = pool.wait(window).waves()
        window_levels = window_thresholds(time, waves["vctrl"], waves["vc_low"], waves["vc_high"], waves["wide"],
                                          threshold)

        time, waves = pool.wait(pfd).waves()
        reset = reset_pulse(time, waves["up"], waves["dn"], threshold, PFD_START + PFD_PERIOD - 1e-9)
        pfd_time, pfd_waves = time, waves

        time, waves = pool.wait(tspc).waves()
        delay = feedback_delay(time, waves["ck_i"], [waves["q3"], waves["q2"], waves["q1"]], waves["fb"], threshold)

        time, waves = pool.wait(retimer).waves()
        retime = release_delay(time, waves["ref"], {"hold": waves["hold"], "fb_rst": waves["fb_rst"]}, threshold)

        pool.wait(pump)
        icp_up, icp_dn = pump_currents(pump.log_text)
        resistance, c1, c2, shunt = fit_filter(*read_admittance(os.path.join(pump.folder, "model_pump_ac.dat")))
        # the first comparison holds the pump's own start, so it is left out
        moments = [PFD_START + cycle * PFD_PERIOD - 0.1e-9 for cycle in range(1, PFD_CYCLES + 1)]
        pump_charge = offset_charge(pfd_time, pfd_waves["vctrl"], pfd_waves["nz"], c1, c2, moments)
    finally:
        pool.close()

    parameters = {
        "vdd": supply,
        "icp_up": icp_up,
        "icp_dn": icp_dn,
        "r_filter": resistance,
        "c1": c1,
        "c2": c2,
        "pfd_reset": reset,
        "kvco": kvco,
        "vco_v0": vctrl_lock,
        "vco_f_band8": TARGET + step * (band - BAND_CENTRE),
        "vco_band_step": step,
        "vco_tune_low": tune_low,
        "vco_tune_high": tune_high,
        **window_levels,
        "det_gain": gain,
        # a nominal run has no mismatch, and the comparator is symmetric
        "det_offset": 0.0,
        "det_tau": sum(delays) / len(delays),
        "div_f_free": free,
        "div_coarse_step": coarse_step,
        "div_fine_step": fine_step,
        "div_lock_low": lock_low,
        "div_lock_high": lock_high,
        "div_adler_range": lock_half_width,
        "fb_delay": delay,
        "q_leads": vco["q_leads"],
        "fb_dead": 0,
        "pump_offset_charge": pump_charge,
        "retime_delay": retime,
        "lock_band": band,
        "lock_vctrl": vctrl_lock,
        "det_null_deg": null,
        "iq_spacing": vco["spacing"],
        "vco_swing": vco["swing"],
        "vctrl_shunt": shunt,
    }
    return parameters


def lock_figures(parameters):
    """Band, lock vctrl and Kvco of a corner's measurement. Kvco is the local
    slope at the lock point of model_vco.sp, the vco with the divider pair and
    output buffers on its tank, and every loop bench takes it from here."""
    try:
        band = int(parameters["lock_band"])
        vctrl = float(parameters["lock_vctrl"])
        kvco = float(parameters["kvco"])
    except (KeyError, TypeError, ValueError) as error:
        raise edges.MeasurementError(f"the corner's parameters lack {error}") from error
    if not 0 <= band <= 15 or not VCTRL_MIN <= vctrl <= VCTRL_MAX:
        raise edges.MeasurementError(f"band {band} at {vctrl:.3f} V lies outside the codes or the pump's range")
    if not kvco > 0 or not math.isfinite(kvco):
        raise edges.MeasurementError(f"Kvco {kvco!r} Hz/V is not positive")
    return band, vctrl, kvco


def model_band_overrides(parameters):
    """The loop model runs at code 8, so its vco curve and the dividers'
    free-running frequency move to the lock band."""
    band, vctrl, kvco = lock_figures(parameters)
    offset = band - BAND_CENTRE
    return {"kvco": kvco, "vco_v0": vctrl,
            "vco_f_band8": float(parameters["vco_f_band8"]) - offset * float(parameters["vco_band_step"]),
            "div_f_free": float(parameters["div_f_free"]) - offset * float(parameters["div_coarse_step"])}


def oscillator_points(job, first=16e-9, segment=7e-9, window=3e-9, need_dividers=True):
    """VCO frequency and vctrl at the end of each of the four segments of a
    model_vco run; divider I's settled lag after each vctrl step, where it is
    locked; and the I-to-Q spacing at the end. Divider I and Q must be locked
    in the last segment. The first segment holds the pull-in from the start,
    so it gives no lag. With need_dividers false, a run whose divider I is not
    locked at the end gives the VCO's points alone, with locked False."""
    time, waves = job.waves()
    ends = [first + index * segment for index in range(4)]
    tank = difference(waves["tank_p"], waves["tank_n"])
    tank_rise = edges.rising_edges(time, tank, 0.0)
    i_edges = edges.rising_edges(time, difference(waves["i_p"], waves["i_n"]), 0.0)
    q_edges = edges.rising_edges(time, difference(waves["q_p"], waves["q_n"]), 0.0)
    result = {"vco": [], "vctrl": [], "moments": [], "locked_output": [], "locked_phase": [], "locked": True}
    for index, end in enumerate(ends):
        start = end - window
        f_vco = window_frequency(tank_rise, start, end)
        result["vco"].append(f_vco)
        result["vctrl"].append(edges.mean_between(time, waves["vctrl"], start, end))
        result["moments"].append(end - window / 2)
        locked = len([edge for edge in i_edges if start <= edge <= end]) >= 2 and abs(
            2 * window_frequency(i_edges, start, end) / f_vco - 1) <= LOCK_TOLERANCE
        if not locked and end == ends[-1]:
            if not need_dividers:
                result["locked"] = False
                return result
            raise edges.MeasurementError(f"divider I is not locked to the VCO at {end * 1e9:.0f} ns")
        if index == 0 or not locked:
            continue
        step_time = end - segment
        moments, fractions = edge_phases(i_edges, tank_rise, f_vco, step_time + 0.5e-9, end)
        result["locked_output"].append(f_vco / 2)
        result["locked_phase"].append(settled_value(moments, fractions, step_time))
    if len(result["locked_phase"]) < 2:
        raise edges.MeasurementError("divider I is locked in fewer than two segments")
    start = ends[-1] - window
    if abs(2 * window_frequency(q_edges, start, ends[-1]) / result["vco"][-1] - 1) > LOCK_TOLERANCE:
        raise edges.MeasurementError("divider Q is not locked to the VCO at the end of the run")
    phases = result["locked_phase"]
    # lags in radians of the injection, a vco cycle each; radians of the output would
    # double the fitted locking range
    result["locked_phase"] = [2 * math.pi * (phases[0] + wrap_half(value - phases[0])) for value in phases]
    result["spacing"] = iq_spacing(i_edges, q_edges, result["vco"][-1] / 2, start, ends[-1])
    result["q_leads"] = q_leads(result["spacing"])
    inside = [index for index, moment in enumerate(time) if moment >= start]
    result["swing"] = 0.25 * (max(tank[index] for index in inside) - min(tank[index] for index in inside))
    return result
