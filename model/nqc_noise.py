"""Random-jitter estimate of the 2.0 GHz outputs from .noise and the VCO's
impulse sensitivity function (ISF). Every phase-noise figure here is an
estimate: ngspice has no periodic noise analysis and its devices are silent
in transient."""

import math
import os

import numpy as np

import nqc_loop

BOLTZMANN = 1.380649e-23
# 27 C, the tt corner
TEMPERATURE = 300.15

F_OUT = 2.0e9
# integration band of the specification's jitter row
BAND_LOW = 10e3
BAND_HIGH = 62.5e6
# assumed crystal reference, dBc/Hz at 125 MHz
REFERENCE_FLOOR_DBC = -150.0

# kick train of the ISF run
KICKS = 20
KICK_CHARGE = 20e-15
KICK_RISE = 2e-12
KICK_FLAT = 4e-12
KICK_CYCLES = 6.05
KICK_SETTLE = 10e-9
KICK_LAND = 0.5e-9
BIAS_POINTS = 10

# divider tank, the differential inductance of nqc_coil_ct in the top
DIVIDER_INDUCTANCE = 16e-9


class NoiseError(ValueError):
    pass


# ngspice ascii raw files

def read_raw(path):
    """Vectors of an ngspice ascii raw file of one noise plot, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path}: no variable or point count") from error
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise NoiseError(f"{path}: not a noise spectral density plot")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:" or len(names) != count:
        raise NoiseError(f"{path}: no values section")
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise NoiseError(f"{path}: garbled value '{line}'") from error
    if points < 2 or len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    vectors = {name: table[:, column] for column, name in enumerate(names)}
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum")
    return vectors


class Spectrum:
    """Output noise density of one .noise run, A^2/Hz or V^2/Hz, split into
    the flicker generators and the rest."""

    def __init__(self, frequency, total, flicker):
        self.frequency = np.asarray(frequency, dtype=float)
        self.total = np.asarray(total, dtype=float)
        self.flicker = np.asarray(flicker, dtype=float)
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise NoiseError("noise frequencies do not increase from above zero")
        if np.any(self.total <= 0):
            raise NoiseError("a noise density is zero or negative")

    @classmethod
    def from_raw(cls, path):
        vectors = read_raw(path)
        total = vectors["onoise_spectrum"] ** 2
        flicker = sum((values ** 2 for name, values in vectors.items() if name.endswith("1overf")),
                      np.zeros_like(total))
        return cls(vectors["frequency"], total, flicker)

    @property
    def white(self):
        return self.total - self.flicker

    def at(self, frequency, part="total"):
        """Log-log interpolation; a frequency outside the sweep is an error."""
        values = getattr(self, part)
        frequency = np.asarray(frequency, dtype=float)
        if np.any(frequency < self.frequency[0] * (1 - 1e-9)) or np.any(frequency > self.frequency[-1] * (1 + 1e-9)):
            raise NoiseError("frequency outside the noise sweep")
        floor = 1e-300
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(np.maximum(values, floor))))

    def integrated(self):
        """Integral over the whole sweep."""
        return float(np.trapezoid(self.total, self.frequency))


# integration

def offsets(points_per_decade=100):
    decades = math.log10(BAND_HIGH / BAND_LOW)
    return np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), int(points_per_decade * decades) + 1)


def jitter_seconds(frequency, phase_density, carrier=F_OUT):
    """rms jitter from a one-sided phase noise density, rad^2/Hz, over its grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(phase_density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseError("density and frequency grid differ")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NoiseError("phase noise density is negative or not finite")
    return math.sqrt(float(np.trapezoid(density, frequency))) / (2 * math.pi * carrier)


def dbc_per_hz(phase_density):
    """Single-sideband L(f) from the one-sided phase density S_phi = 2 L."""
    return 10 * np.log10(np.asarray(phase_density) / 2)


# impulse sensitivity from the kick run

def kick_times(period, kicks=KICKS, settle=KICK_SETTLE):
    """Start times of the kicks, the last one of twice the charge."""
    spacing = KICK_CYCLES * period
    return [settle + index * spacing for index in range(kicks + 1)]


def kick_source(times, charge=KICK_CHARGE):
    """ngspice current source into tank_p for the kicks, as a pwl."""
    width = KICK_FLAT + KICK_RISE
    points = ["0 0"]
    for index, start in enumerate(times):
        level = charge / width * (2 if index == len(times) - 1 else 1)
        points += [f"{start:.6e} 0", f"{start + KICK_RISE:.6e} {level:.6e}",
                   f"{start + KICK_RISE + KICK_FLAT:.6e} {level:.6e}",
                   f"{start + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
    return "Ikick 0 tank_p pwl(" + " ".join(points) + ")\n"


def phase_steps(crossings, times, period, land=KICK_LAND):
    """Phase step, rad, and kick phase, cycles, at each kick from the tank's
    rising crossings. The crossings between kicks are fitted with one period
    and a time step at the kick; a later crossing is a phase lag."""
    crossings = np.asarray(crossings, dtype=float)
    spacing = times[1] - times[0] if len(times) > 1 else KICK_CYCLES * period
    steps, phases = [], []
    for start in times:
        centre = start + KICK_RISE + KICK_FLAT / 2
        before = crossings[(crossings > centre - spacing + land) & (crossings < centre - KICK_RISE)]
        after = crossings[(crossings > centre + land) & (crossings < centre + spacing - KICK_RISE)]
        if len(before) < 2 or len(after) < 2:
            raise NoiseError(f"too few tank crossings around the kick at {start:.4e} s")
        both = np.concatenate([before, after])
        counts = np.round((both - both[0]) / period)
        shifted = np.concatenate([np.zeros(len(before)), np.ones(len(after))])
        design = np.column_stack([np.ones(len(both)), counts, shifted])
        (_, fitted_period, delay), *_ = np.linalg.lstsq(design, both, rcond=None)
        steps.append(-2 * math.pi * delay / fitted_period)
        phases.append(((centre - before[-1]) / fitted_period) % 1.0)
    return np.array(steps), np.array(phases)


class Sensitivity:
    """h(theta), rad/C, of a charge into tank_p at phase theta (cycles from
    the differential tank's rising crossing)."""

    def __init__(self, phases, values):
        order = np.argsort(phases)
        self.phases = np.asarray(phases, dtype=float)[order]
        self.values = np.asarray(values, dtype=float)[order]
        if len(self.phases) < 8:
            raise NoiseError("fewer than 8 kicks in the sensitivity")

    def __call__(self, theta):
        theta = np.asarray(theta, dtype=float) % 1.0
        return np.interp(theta, self.phases, self.values, period=1.0)

    def grid(self, points=200):
        theta = np.arange(points) / points
        return self(theta)

    @property
    def dc(self):
        return float(np.mean(self.grid()))

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.grid() ** 2)))


def linearity_error(sensitivity, double_step, double_phase, charge=KICK_CHARGE):
    """Miss of the double kick against twice the single kick's sensitivity,
    as a share of the largest single-kick step."""
    expected = 2 * charge * float(sensitivity(double_phase))
    largest = charge * float(np.max(np.abs(sensitivity.values)))
    return abs(double_step - expected) / (2 * largest)


def bias_points(time, tank_p, tank_n, crossings, before, count=BIAS_POINTS):
    """tank_p and tank_n at `count` phases of the last full cycle before `before`."""
    crossings = [moment for moment in crossings if moment < before]
    if len(crossings) < 2:
        raise NoiseError("no full tank cycle before the kicks")
    start, stop = crossings[-2], crossings[-1]
    moments = start + (stop - start) * np.arange(count) / count
    return np.interp(moments, time, tank_p), np.interp(moments, time, tank_n)


# free-running phase noise of the oscillators, rad^2/Hz one-sided

def vco_phase_noise(frequency, sensitivity, node_p, node_n, node_d, carrier):
    """VCO phase noise from the tank nodes' noise currents at the cycle's bias
    points. node_p, node_n and node_d hold one Spectrum a bias point: the
    currents into tank_p, into tank_n, and their difference. Noise near the
    carrier's harmonics is taken at the carrier and weighted over the cycle by
    the ISF less its dc term (the 1/f^2 region). Noise at the offset itself,
    flicker and the bias mirror's low-frequency noise, is averaged over the
    cycle and weighted by the dc term (the 1/f^3 region). tank_n's ISF is
    tank_p's half a cycle on."""
    count = len(node_p)
    if count == 0 or len(node_n) != count or len(node_d) != count:
        raise NoiseError("bias points differ between the tank nodes")
    theta = np.arange(count) / count
    dc = sensitivity.dc
    h_p = sensitivity(theta) - dc
    h_n = sensitivity(theta + 0.5) - dc

    def cross(p, n, d, at):
        return 0.5 * (p.at(at) + n.at(at) - d.at(at))

    harmonics = 0.0
    for index in range(count):
        p, n, d = node_p[index], node_n[index], node_d[index]
        harmonics += (h_p[index] ** 2 * float(p.at(carrier)) + h_n[index] ** 2 * float(n.at(carrier))
                      + 2 * h_p[index] * h_n[index] * float(cross(p, n, d, carrier)))
    harmonics /= count

    frequency = np.asarray(frequency, dtype=float)
    baseband = np.mean([p.at(frequency) + n.at(frequency) + 2 * cross(p, n, d, frequency)
                        for p, n, d in zip(node_p, node_n, node_d)], axis=0)
    return (harmonics + dc ** 2 * np.maximum(baseband, 0.0)) / (2 * math.pi * frequency) ** 2


def divider_phase_noise(frequency, spectrum, amplitude, carrier, inductance=DIVIDER_INDUCTANCE):
    """A divider's free-running phase noise from the differential noise current
    at its tank (the difference of the two nodes' currents, halved) with a
    sinusoidal ISF, Gamma_rms^2 = 1/2, and q_max = C amplitude for the
    differential tank C = 1 / (w^2 L). A sinusoidal ISF has no dc term, so
    flicker is left out."""
    if amplitude <= 0:
        raise NoiseError("divider amplitude must be positive")
    capacitance = 1 / ((2 * math.pi * carrier) ** 2 * inductance)
    charge = capacitance * amplitude
    frequency = np.asarray(frequency, dtype=float)
    floating = float(spectrum.at(carrier, "white")) / 4
    return 0.5 * floating / charge ** 2 / (2 * math.pi * frequency) ** 2


# loop transfers

class Budget:
    """Phase noise at the 2 GHz output by source, rad^2/Hz one-sided."""

    def __init__(self, loop, lock_range):
        self.loop = loop
        self.lock_range = lock_range

    def open_loop(self, frequency):
        return self.loop.open_loop(frequency)

    def to_vco_from_vctrl(self, frequency):
        """VCO phase per volt at vctrl inside the loop, 2 pi Kvco / s / (1 + G)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return 2 * np.pi * self.loop.kvco / s / (1 + self.open_loop(frequency))

    def divider_tracking(self, frequency):
        """A divider's first-order tracking of its injection, corner at Adler's lock range near the centre."""
        return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / self.lock_range)

    def to_output_from_vco(self, frequency):
        """Closed-loop VCO phase to the output: halved, through the divider's tracking."""
        return 0.5 * self.divider_tracking(frequency)

    def vco(self, frequency, free_running):
        shaping = np.abs(self.to_output_from_vco(frequency) / (1 + self.open_loop(frequency))) ** 2
        return free_running * shaping

    def pump(self, frequency, current_density, duty):
        """Pump noise current, on for `duty` of each reference period."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        transfer = self.loop.impedance(s) * self.to_vco_from_vctrl(frequency) * self.to_output_from_vco(frequency)
        return duty * current_density * np.abs(transfer) ** 2

    def filter_resistor(self, frequency):
        """4kTR in series with R, to vctrl through C1 / (C1 + C2 + s R C1 C2)."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        loop = self.loop
        divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r_filter * loop.c1 * loop.c2)
        density = 4 * BOLTZMANN * TEMPERATURE * loop.r_filter
        transfer = divider * self.to_vco_from_vctrl(frequency) * self.to_output_from_vco(frequency)
        return density * np.abs(transfer) ** 2

    def reference(self, frequency, floor_dbc=REFERENCE_FLOOR_DBC):
        """Reference phase, N G / (1 + G) to the VCO."""
        gain = self.open_loop(frequency)
        density = 2 * 10 ** (floor_dbc / 10)
        transfer = self.loop.divide * gain / (1 + gain) * self.to_output_from_vco(frequency)
        return density * np.abs(transfer) ** 2 * np.ones_like(np.asarray(frequency, dtype=float))

    def divider(self, frequency, free_running):
        """A divider's own noise outside its tracking band, 1 - H."""
        shaping = np.abs(1 - self.divider_tracking(frequency)) ** 2
        return free_running * shaping

    def feedback_edge(self, frequency, sigma):
        """White edge jitter sigma, s rms, of fb at the pfd input, one sample a
        reference period. An fb edge error is a phase error at the pfd input, so
        it reaches the output as the reference does."""
        rate = 1 / self.loop.ref_period
        gain = self.open_loop(frequency)
        transfer = self.loop.divide * gain / (1 + gain) * self.to_output_from_vco(frequency)
        return self.edge(frequency, sigma, rate, carrier=rate) * np.abs(transfer) ** 2

    @staticmethod
    def edge(frequency, sigma, rate, carrier=F_OUT):
        """White edge jitter sigma, s rms, sampled once per cycle at `rate`,
        as phase at the carrier: 2 (2 pi f sigma)^2 / rate up to rate / 2."""
        phase = 2 * math.pi * carrier * sigma
        return 2 * phase ** 2 / rate * np.ones_like(np.asarray(frequency, dtype=float))


def edge_sigma(spectrum, slew):
    """Edge jitter, s rms: the node's noise voltage over the sweep divided by the slew rate."""
    if slew <= 0:
        raise NoiseError("slew rate must be positive")
    return math.sqrt(spectrum.integrated()) / slew


def falling_slew(time, values, threshold):
    """Slew rates, V/s, of the falling crossings of threshold."""
    rates = []
    for index in range(1, len(values)):
        if values[index - 1] > threshold >= values[index]:
            rates.append((values[index - 1] - values[index]) / (time[index] - time[index - 1]))
    return rates


def rising_slew(time, values, threshold):
    return falling_slew(time, [-value for value in values], -threshold)


def total(parts):
    return sum(parts.values())


def write_table(path, frequency, parts):
    names = list(parts)
    with open(path, "w") as handle:
        handle.write("offset_hz," + ",".join(f"{name}_dbc_hz" for name in names) + ",total_dbc_hz\n")
        whole = total(parts)
        for index, offset in enumerate(frequency):
            row = [dbc_per_hz(parts[name][index]) for name in names] + [dbc_per_hz(whole[index])]
            handle.write(f"{offset:.6e}," + ",".join(f"{value:.3f}" for value in row) + "\n")


def read_table(path):
    """The table written by write_table: offsets and L(f) by column."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise NoiseError(f"{path}: no phase noise table")
    names = lines[0].split(",")
    if names[0] != "offset_hz":
        raise NoiseError(f"{path}: no offset column")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise NoiseError(f"{path}:{number}: {error}") from error
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


# the model bench's noise runs

def measure(header, netlist, folder, parameters, runs, slots=1):
    """Runs the noise decks at the fitted lock point and returns the budget's
    figures, writing phase_noise.csv into folder."""
    from nqc import blocks, edges

    made = runs
    pool = blocks.Pool(slots)

    def run(name, deck, values, columns, stop):
        job = blocks.Run(folder, name, deck, values, header, netlist, columns, stop)
        made.append(job)
        return pool.submit(job)

    band = int(parameters["lock_band"])
    vlock = f"{parameters['lock_vctrl']:.4f}"
    period = 1 / blocks.TARGET
    times = kick_times(period)
    stop = times[-1] + KICK_CYCLES * period
    try:
        os.makedirs(os.path.join(folder, "noise_vco_isf"), exist_ok=True)
        with open(os.path.join(folder, "noise_vco_isf", "kicks.spice"), "w") as handle:
            handle.write(kick_source(times))
        isf = run("noise_vco_isf", "noise_vco_isf.sp", {"band": band, "vlock": vlock, "stop": f"{stop:.6e}"},
                  ["tank_p", "tank_n", "i_p", "i_n"], stop)
        time, waves = pool.wait(isf).waves()
        time = np.array(time)
        tank_p, tank_n = np.array(waves["tank_p"]), np.array(waves["tank_n"])
        crossings = edges.rising_edges(time, tank_p - tank_n, 0.0)
        before = [moment for moment in crossings if times[0] - 2e-9 < moment < times[0]]
        if len(before) < 4:
            raise NoiseError("the vco does not run before the first kick")
        vco_period = (before[-1] - before[0]) / (len(before) - 1)

        steps, phases = phase_steps(crossings, times[:-1], vco_period)
        sensitivity = Sensitivity(phases, steps / KICK_CHARGE)
        double_step, double_phase = phase_steps(crossings, times[-2:], vco_period)
        linearity = linearity_error(sensitivity, double_step[1], double_phase[1])
        levels_p, levels_n = bias_points(time, tank_p, tank_n, crossings, times[0])
        window = (time > times[0] - 2e-9) & (time < times[0])
        tank_level = float(np.mean((tank_p[window] + tank_n[window]) / 2))
        tail = time > time[-1] - 2e-9
        divider_amplitude = float(np.max(np.abs(np.array(waves["i_p"])[tail] - np.array(waves["i_n"])[tail])))

        values = {"band": band, "vlock": vlock}
        for index in range(BIAS_POINTS):
            values[f"p{index}"] = f"{levels_p[index]:.5f}"
            values[f"n{index}"] = f"{levels_n[index]:.5f}"
        vco = run("noise_vco", "noise_vco.sp", values, [], 0)
        pump = run("noise_pump", "noise_pump.sp", {"vlock": vlock}, [], 0)
        divider = run("noise_divider", "noise_divider.sp", {"band": band, "vtank": f"{tank_level:.4f}"}, [], 0)
        edge_stop = 24e-9
        edge_run = run("noise_edges", "noise_edges.sp",
                       {"swing": f"{divider_amplitude / 2:.4f}", "period": f"{2 * vco_period:.6e}",
                        "stop": f"{edge_stop:.6e}"}, ["x1", "q4", "fb", "ck_i"], edge_stop)
        for job in (vco, pump, divider, edge_run):
            pool.wait(job)
    finally:
        pool.close()

    def spectrum(job, name):
        return Spectrum.from_raw(os.path.join(job.folder, name))

    node_p = [spectrum(vco, f"noise_vco_p{index}.raw") for index in range(BIAS_POINTS)]
    node_n = [spectrum(vco, f"noise_vco_n{index}.raw") for index in range(BIAS_POINTS)]
    node_d = [spectrum(vco, f"noise_vco_d{index}.raw") for index in range(BIAS_POINTS)]
    pump_spectrum = spectrum(pump, "noise_pump.raw")
    divider_spectrum = spectrum(divider, "noise_divider.raw")
    buffer_spectrum = spectrum(edge_run, "noise_edges_buffer.raw")
    fb_spectrum = spectrum(edge_run, "noise_edges_fb.raw")

    time, waves = edge_run.waves()
    supply = float(parameters["vdd"])
    late = [index for index, moment in enumerate(time) if moment > edge_stop / 2]
    first = late[0]
    x1_slews = falling_slew(time[first:], waves["x1"][first:], supply / 2)
    fb_slews = rising_slew(time, waves["fb"], supply / 2)
    if not x1_slews or not fb_slews:
        raise NoiseError("no buffer or fb edge in the edge run")
    buffer_slew = float(np.median(x1_slews))

    vco_frequency = 1 / vco_period
    frequency = offsets()
    loop = nqc_loop.Loop.from_mapping(parameters)
    budget = Budget(loop, parameters["div_adler_range"])
    duty = parameters["pfd_reset"] / loop.ref_period
    vco_free = vco_phase_noise(frequency, sensitivity, node_p, node_n, node_d, vco_frequency)
    divider_free = divider_phase_noise(frequency, divider_spectrum, divider_amplitude, vco_frequency / 2)
    buffer_sigma = edge_sigma(buffer_spectrum, buffer_slew)
    fb_slew = float(np.median(fb_slews))
    fb_sigma = edge_sigma(fb_spectrum, fb_slew)
    parts = {
        "vco": budget.vco(frequency, vco_free),
        "pump": budget.pump(frequency, pump_spectrum.at(frequency), duty),
        "filter_resistor": budget.filter_resistor(frequency),
        "reference": budget.reference(frequency),
        "dividers": budget.divider(frequency, divider_free),
        "buffer": Budget.edge(frequency, buffer_sigma, F_OUT),
        "feedback_divider": budget.feedback_edge(frequency, fb_sigma),
    }
    write_table(os.path.join(folder, "phase_noise.csv"), frequency, parts)

    figures = {f"jitter_{name}_ps": jitter_seconds(frequency, part) * 1e12 for name, part in parts.items()}
    figures["jitter_ps"] = jitter_seconds(frequency, total(parts)) * 1e12
    one_megahertz = np.array([1e6])
    figures["vco_free_1mhz_dbc_hz"] = float(dbc_per_hz(
        vco_phase_noise(one_megahertz, sensitivity, node_p, node_n, node_d, vco_frequency))[0])
    figures["isf_rms_rad_per_pc"] = sensitivity.rms * 1e-12
    figures["isf_dc_rad_per_pc"] = sensitivity.dc * 1e-12
    figures["isf_kicks"] = len(phases)
    figures["isf_linearity_error"] = linearity
    figures["buffer_edge_jitter_fs"] = buffer_sigma * 1e15
    figures["buffer_slew_v_per_ns"] = buffer_slew * 1e-9
    figures["fb_slew_v_per_ns"] = fb_slew * 1e-9
    figures["fb_edge_jitter_fs"] = fb_sigma * 1e15
    figures["divider_swing_v"] = divider_amplitude
    figures["pump_duty"] = duty
    if linearity > 0.1:
        raise NoiseError(f"the double kick misses twice the single kick by {linearity:.3f} of the largest step")
    return figures
