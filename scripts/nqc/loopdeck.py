"""Decks for the closed loop around nqc_top, on transistors or with the
behavioural oscillator and dividers."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from . import edges

sys.path.insert(0, os.path.join(ROOT, "model"))
import agreement  # noqa: E402

REF_PERIOD = 8e-9
REF_EDGE = 50e-12
REF_RESISTANCE = 50
# the logic's retimed outputs (hold, fb_rst) where a deck drives them: about a
# drive-4 flop's output, with 100 ps edges
LOGIC_RESISTANCE = 1000
LOGIC_EDGE = 100e-12
OUTPUT_LOAD = "150f"
MAX_STEP = "5p"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""

OSCILLATOR_INSTANCES = ("Xvco", "Xcoil_vco", "Xdividers", "Xcoil_i", "Xcoil_q")

# waveform columns after time, as (name, ngspice vector)
PROBES = (("ref", "v(ref)"), ("fb", "v(fb)"), ("idd", "i(vdd)"), ("vctrl", "v(vctrl)"))


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


class Preset:
    """Codes and voltages that a calibration would have loaded. hold and
    fb_rst are the logic's levels at the top pins, and the release retimer
    starts with the same levels at its outputs."""

    def __init__(self, band=8, fine_i=32, fine_q=32, iq_swap=0, vctrl=0.9, initial=None, hold=0, fb_rst=0,
                 wide=1):
        self.band = band
        self.fine_i = fine_i
        self.fine_q = fine_q
        self.iq_swap = iq_swap
        self.vctrl = vctrl
        self.initial = dict(initial or {})
        self.hold = hold
        self.fb_rst = fb_rst
        self.wide = wide

    def model_start(self):
        """The retimer's start state as the loop model takes it."""
        return {"hold_start": self.hold, "fb_rst_start": self.fb_rst}

    def pins(self):
        levels = {"en": 1, "hold": self.hold, "fb_rst": self.fb_rst, "chop": 0, "iq_swap": self.iq_swap,
                  "wide": self.wide}
        for index, bit in enumerate(code_bits(self.band, 4)):
            levels[f"band{3 - index}"] = bit
        for name, fine in (("i", self.fine_i), ("q", self.fine_q)):
            bits = code_bits(self.band, 4) + code_bits(fine, 6)
            for index, bit in enumerate(bits):
                levels[f"trim_{name}{9 - index}"] = bit
        return levels


TOP_PORTS = (
    "vdd 0 ref en hold fb_rst chop iq_swap wide band3 band2 band1 band0 "
    "trim_i9 trim_i8 trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 "
    "trim_q9 trim_q8 trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 "
    "ck_i ck_ib ck_q ck_qb fb fb4 clk vctrl vc_low vc_high qerr order"
)


def phase_domain_kick(vdd):
    """Start state of the phase-domain top: the pfd's as in start_kick, and
    the clock's phase integrator at zero."""
    initial = {key: value for key, value in start_kick(vdd).items() if "xpfd" in key}
    initial["v(xtop.xclock.dev)"] = 0
    return initial


def start_kick(vdd, behavioural=False):
    """Start-up state of the loop decks. The pfd's dynamic nodes float while
    armed, so they start high, and the oscillators start from a kick. The
    arm nodes start low, the state after a reset, because an arm node left
    high with its clock input high fires the flop at once. Where that input
    is low, the arm node charges back within picoseconds. The behavioural
    oscillator's phase integrator has no dc path, so it starts at zero."""
    initial = {
        "v(xtop.tank_p)": 0.8,
        "v(xtop.tank_n)": 0.6,
        "v(xtop.i_p)": vdd + 0.005,
        "v(xtop.i_n)": vdd - 0.005,
        "v(xtop.q_p)": vdd + 0.005,
        "v(xtop.q_n)": vdd - 0.005,
        "v(xtop.xpfd.up_dyn)": vdd,
        "v(xtop.xpfd.dn_dyn)": vdd,
        "v(xtop.xpfd.arm_ref)": 0,
        "v(xtop.xpfd.arm_fb)": 0,
    }
    if behavioural:
        initial["v(xtop.xoscillator.dev)"] = 0
    return initial


# slave latch of each retimer flop: the node that carries the output's inverse, then its own
RETIMER_LATCHES = {"hold": ("xtop.xretimer.hs1", "xtop.xretimer.hs2"),
                   "fb_rst": ("xtop.xretimer.fs1", "xtop.xretimer.fs2")}


def retimer_start(levels, vdd):
    """Start state of the release retimer's latches for output levels given
    as {"hold": 0 or 1, "fb_rst": 0 or 1}. The decks hold ref low for tens of
    ns and en high, so nothing else sets them."""
    if set(levels) != set(RETIMER_LATCHES) or any(level not in (0, 1) for level in levels.values()):
        raise edges.MeasurementError(f"retimer start {levels!r} is not a 0 or 1 for hold and fb_rst")
    initial = {}
    for output, (inverse, node) in RETIMER_LATCHES.items():
        initial[f"v({inverse})"] = vdd * (1 - levels[output])
        initial[f"v({node})"] = vdd * levels[output]
    return initial


def behavioural_top(text, parameters):
    """nqc_top with the vco, dividers and their coils replaced by the
    behavioural oscillator, as subcircuit nqc_top_bhv."""
    lines = []
    skipping = False
    for line in text.splitlines():
        if line.startswith("+") and skipping:
            continue
        skipping = line.split()[0] in OSCILLATOR_INSTANCES if line.split() else False
        if skipping:
            continue
        lines.append(line)
    body = "\n".join(lines)
    body = re.sub(r"\bnqc_top\b", "nqc_top_bhv", body)
    settings = " ".join(f"{key}={value}" for key, value in parameters.items())
    instance = (
        "Xoscillator vdd vss vctrl band3 band2 band1 band0 tank_p tank_n i_p i_n q_p q_n "
        f"nqc_oscillator_bhv {settings}"
    )
    return body.replace(".ends nqc_top_bhv", instance + "\n.ends nqc_top_bhv")


# blocks of nqc_top above 250 MHz that the phase-domain top leaves out; the
# detector and the dummies load only the 2 GHz clocks
PHASE_DOMAIN_DROPPED = OSCILLATOR_INSTANCES + (
    "Cw_tank_p", "Cw_tank_n", "Cw_i_p", "Cw_i_n", "Cw_q_p", "Cw_q_n",
    "Xbuffer_i", "Xbuffer_ib", "Xbuffer_q", "Xbuffer_qb", "Xdummy_ib", "Xdummy_q", "Xdummy_qb",
    "Xdetector", "Cw_ck_i", "Cw_ck_ib", "Cw_ck_q", "Cw_ck_qb", "Xfeedback",
)
# stage 4, the reset inverter and the output gate of nqc_feedback_divider
LAST_STAGE_DEVICES = tuple(f"XM4{index}" for index in range(1, 10)) + tuple(
    f"XMR{index}" for index in range(4, 9)) + tuple(f"XMO{index}" for index in range(1, 5))
# pins that only the dropped blocks drove, held by a resistor so that no node floats
PHASE_DOMAIN_HELD = ("ck_i", "ck_ib", "ck_q", "ck_qb", "qerr", "order")


def without_instances(text, names):
    lines = []
    skipping = False
    for line in text.splitlines():
        if line.startswith("+") and skipping:
            continue
        skipping = line.split()[0] in names if line.split() else False
        if not skipping:
            lines.append(line)
    return lines


def last_stage(text):
    """nqc_feedback_divider's last toggle stage and output gate on their own,
    as subcircuit nqc_feedback_last_stage clocked at its q3 input."""
    found = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "nqc_feedback_divider"]:
            if words[2:] != ["vdd", "vss", "rst", "in", "out"]:
                raise edges.MeasurementError(f"nqc_feedback_divider has ports {' '.join(words[2:])}")
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0] in LAST_STAGE_DEVICES:
            found[words[0]] = line
    missing = [name for name in LAST_STAGE_DEVICES if name not in found]
    if missing:
        raise edges.MeasurementError(f"nqc_feedback_divider lacks {', '.join(missing)} of its last stage")
    body = [found[name] for name in LAST_STAGE_DEVICES]
    if any(re.search(r"\b(in|q1|q2|a3|b3)\b", line.split(None, 1)[1]) for line in body):
        raise edges.MeasurementError("the last stage reaches into the earlier stages")
    return "\n".join([".subckt nqc_feedback_last_stage vdd vss rst q3 out"] + body
                     + [".ends nqc_feedback_last_stage"]) + "\n"


def phase_domain_top(top_text, divider_text, parameters):
    """nqc_top as subcircuit nqc_top_phase, with the behavioural clock in
    place of everything from the vco to the feedback divider's third stage.
    The last stage and the output gate stay on transistors, from the divider's
    own netlist."""
    body = "\n".join(without_instances(top_text, PHASE_DOMAIN_DROPPED))
    body = re.sub(r"\bnqc_top\b", "nqc_top_phase", body)
    if ".ends nqc_top_phase" not in body:
        raise edges.MeasurementError("no nqc_top subcircuit to rebuild")
    settings = " ".join(f"{key}={value}" for key, value in parameters.items())
    added = [f"Xclock vdd vss vctrl band3 band2 band1 band0 q3 nqc_feedback_clock_bhv {settings}",
             "Xfeedback vdd vss fb_rst_retimed q3 fb nqc_feedback_last_stage"]
    added += [f"Rheld_{pin} {pin} vss 1meg" for pin in PHASE_DOMAIN_HELD]
    body = body.replace(".ends nqc_top_phase", "\n".join(added) + "\n.ends nqc_top_phase")
    return last_stage(divider_text) + "\n" + body + "\n"


def reference_points(rising, supply):
    """PWL points of a reference clock whose rising edges cross mid-swing at
    the given times, each high for half a period."""
    if not rising or rising[0] < REF_EDGE or any(later - earlier < REF_PERIOD / 2 + REF_EDGE
                                                 for earlier, later in zip(rising, rising[1:])):
        raise edges.MeasurementError("reference edges too early or too close for the pwl")
    points = [(0.0, 0.0)]
    half = REF_EDGE / 2
    for edge in rising:
        fall = edge + REF_PERIOD / 2
        points += [(edge - half, 0.0), (edge + half, supply), (fall - half, supply), (fall + half, 0.0)]
    return " ".join(f"{moment:.6e} {level:g}" for moment, level in points)


START_RELEASE = "1p"
START_RON = "1m"
START_ROFF = "1e15"
START_TOLERANCE = 1e-3


def start_pins(initial):
    """(node, volts) of a start state given as {"v(node)": volts}."""
    pins = []
    for probe, value in initial.items():
        match = re.fullmatch(r"v\(([^()\s,]+)\)", probe.strip())
        if not match:
            raise edges.MeasurementError(f"start state entry {probe!r} is not a node voltage")
        pins.append((match.group(1), float(value)))
    return pins


def falling_points(moment, supply):
    """PWL points of a logic output that is high from the start and falls
    through mid-swing at `moment`."""
    half = LOGIC_EDGE / 2
    if moment <= half:
        raise edges.MeasurementError(f"a release at {moment:.4e} s leaves no room for its edge")
    return f"0 {supply:g} {moment - half:.6e} {supply:g} {moment + half:.6e} 0"


def deck(header, netlists, top, vdd, preset, ref_first, stop, data_path, title, force_vctrl=None,
         probes=PROBES, max_step=MAX_STEP, drives=None, driven=(), circuit=()):
    """The deck of one run. `drives` gives top pins a PWL source through the
    logic's resistance, and the pins in `driven` get no source, because the
    lines of `circuit` drive them."""
    supply = float(vdd)
    drives = dict(drives or {})
    unknown = sorted((set(drives) | set(driven)) - set(preset.pins()))
    if unknown:
        raise edges.MeasurementError(f"no top pin {', '.join(unknown)} to drive")
    if set(drives) & set(driven):
        raise edges.MeasurementError(f"{', '.join(sorted(set(drives) & set(driven)))} driven twice")
    if driven and not circuit:
        raise edges.MeasurementError(f"nothing drives {', '.join(sorted(driven))}")
    lines = [title]
    lines.append(f".include {header}")
    for netlist in netlists:
        lines.append(f".include {netlist}")
    lines.append(f"Vdd vdd 0 {supply}")
    if isinstance(ref_first, (list, tuple)):
        lines.append(f"Vref ref_source 0 pwl({reference_points(ref_first, supply)})")
    else:
        lines.append(
            f"Vref ref_source 0 pulse(0 {supply} {ref_first:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})"
        )
    lines.append(f"Rref ref_source ref {REF_RESISTANCE}")
    for pin, level in preset.pins().items():
        if pin in driven:
            continue
        if pin in drives:
            lines.append(f"V{pin} {pin}_source 0 pwl({drives[pin]})")
            lines.append(f"R{pin} {pin}_source {pin} {LOGIC_RESISTANCE}")
        else:
            lines.append(f"V{pin} {pin} 0 {supply * level}")
    lines.append(f"Xtop {TOP_PORTS} {top}")
    lines.extend(circuit)
    for output in ("ck_i", "ck_ib", "ck_q", "ck_qb"):
        lines.append(f"Cload_{output} {output} 0 {OUTPUT_LOAD}")
    # vctrl through 1 ohm, for the whole of a forced run and for the start of a
    # free one. Both then solve one circuit at the operating point, so that a free
    # run starts its feedback divider at the count its forced pre-run found.
    vctrl = preset.vctrl if force_vctrl is None else force_vctrl
    release = "1" if force_vctrl is not None else f"pwl(0 1 {START_RELEASE} 0)"
    # a switch here stalls ngspice's transient op at ff, so the path is a current
    # source scaled by the release level
    lines.append(f"Vforce vctrl_force 0 {vctrl}")
    lines.append(f"Vforce_on force_on 0 {release}")
    lines.append("Bforce vctrl_force vctrl I = v(vctrl_force, vctrl) * v(force_on)")
    initial = {"v(vctrl)": vctrl, "v(xtop.xfilter.nz)": vctrl}
    initial.update(preset.initial)
    initial.update(retimer_start({"hold": preset.hold, "fb_rst": preset.fb_rst}, supply))
    pins = start_pins(initial)
    # start state held by switches that open within the first picosecond. Unlike
    # .ic they stay in the circuit when ngspice falls back to its transient op.
    lines.append(f"Vstart start 0 pwl(0 1 {START_RELEASE} 0)")
    lines.append(f".model start_pin sw vt=0.5 vh=0 ron={START_RON} roff={START_ROFF}")
    for index, (node, value) in enumerate(pins):
        lines.append(f"Vstart{index} start{index} 0 {value:.6g}")
        lines.append(f"Sstart{index} {node} start{index} start 0 start_pin")
    lines.append(".options method=trap")
    lines.append(f".tran 1p {stop:.6e} 0 {max_step}")
    lines.append(".control")
    lines.append("run")
    lines.append(f"let start_error = vector({len(pins)})")
    for index, (node, value) in enumerate(pins):
        lines.append(f"let start_error[{index}] = abs(v({node})[0] - {value:.6g})")
    lines.append(f"if vecmax(start_error) < {START_TOLERANCE}")
    lines.append("  echo \"start state held\"")
    lines.append("else")
    lines.append("  echo \"start state lost\"")
    lines.append("end")
    lines.append("rusage tranpoints traniter")
    lines.append("set wr_singlescale")
    lines.append(f"wrdata {data_path} " + " ".join(vector for _, vector in probes))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def log_problem(text):
    """The first fatal message of an ngspice log, or None. The kit's varactor
    model can print a range error from cosh at the operating point and still
    solve, and a singular matrix inside a homotopy step counts only if the
    step fails for good. Where every homotopy fails, ngspice finds the point by
    its transient op, which passes only where the deck's own check shows the
    start state held at the first time point."""
    for marker in ("fatal", "Timestep too small", "aborted", "start state lost"):
        if marker in text:
            return marker
    if "Transient op started" in text and "start state held" not in text:
        return "Transient op started"
    solved = text.find("Initial Transient Solution")
    if "singular matrix" in (text[solved:] if solved >= 0 else text):
        return "singular matrix"
    return None


class Run:
    """One ngspice run in its own files of the run folder."""

    def __init__(self, folder, name, probes=PROBES):
        os.makedirs(folder, exist_ok=True)
        self.folder = folder
        self.columns = [column for column, _ in probes]
        self.deck_path = os.path.join(folder, f"{name}.sp")
        self.log_path = os.path.join(folder, f"{name}.log")
        self.data_path = os.path.join(folder, f"{name}.dat")
        self.cpu_seconds = 0.0
        self.points = None

    def start(self, text, stop):
        self.stop = stop
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        with open(self.deck_path, "w") as handle:
            handle.write(text)
        if os.path.exists(self.data_path):
            os.remove(self.data_path)
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-b", self.deck_path], cwd=self.folder, stdout=self.log, stderr=subprocess.STDOUT
        )

    def finish(self):
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.log.close()
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        with open(self.log_path) as handle:
            log_text = handle.read()
        if self.process.returncode != 0:
            raise edges.MeasurementError(f"ngspice exited with {self.process.returncode}, see {self.log_path}")
        problem = log_problem(log_text)
        if problem:
            raise edges.MeasurementError(f"ngspice reported '{problem}', see {self.log_path}")
        match = re.search(r"Transient timepoints\s*=\s*(\d+)", log_text)
        if not match:
            raise edges.MeasurementError(f"no time-point count in {self.log_path}")
        self.points = int(match.group(1))
        time, waves = edges.read_columns(self.data_path, self.columns)
        if time[-1] < self.stop * (1 - 1e-6):
            raise edges.MeasurementError(f"the run stopped at {time[-1]:.4e} s of {self.stop:.4e} s")
        return time, waves

    def simulate(self, text, stop):
        self.start(text, stop)
        return self.finish()


def tank_frequency(time, waves, start, stop):
    """VCO frequency between two moments, by a least-squares fit to the tank's
    rising zero crossings."""
    found = [moment for moment in tank_crossings(time, waves) if start <= moment <= stop]
    return edges.train_frequency(found, f"tank crossings from {start:.3e} to {stop:.3e} s")


def pre_run_edges(run, deck_for, threshold, long_stop, steady=True):
    """Waveforms and feedback edges of a started pre-run, run again until
    long_stop where its edges hold no steady train yet. A pre-run that only
    places the reference, with no start shift taken from it, needs the edges
    but not a steady train (steady False). The run's CPU counts both
    attempts."""
    time, waves = run.finish()
    found = edges.rising_edges(time, waves["fb"], threshold)
    if train_problem(found, steady):
        spent = run.cpu_seconds
        time, waves = run.simulate(deck_for(long_stop), long_stop)
        run.cpu_seconds += spent
        found = edges.rising_edges(time, waves["fb"], threshold)
        problem = train_problem(found, steady)
        if problem:
            raise edges.MeasurementError(f"{problem} in {long_stop:.3e} s")
    return time, waves, found


def feedback_frequency(time, values, threshold, after):
    """Mean frequency of the rising edges after `after`, by a least-squares
    fit of edge time against edge number."""
    found = [edge for edge in edges.rising_edges(time, values, threshold) if edge > after]
    return edges.train_frequency(found, f"feedback edges after {after:.3e} s")


# the first feedback edge comes late while the oscillators start, so a train of
# three edges follows it, and its two intervals must agree
TRAIN_EDGES = 3
STEADY_TOLERANCE = 1e-12


def train_problem(feedback_edges, steady=True):
    """Why the edges after the first are not a steady train, or None. With
    steady False only the count, order and values are checked."""
    train = list(feedback_edges[1:])
    if len(train) < TRAIN_EDGES:
        return f"{len(feedback_edges)} feedback edges, expected {TRAIN_EDGES + 1}"
    if not all(math.isfinite(edge) for edge in feedback_edges):
        return "a feedback edge is not finite"
    earlier, later = train[-2] - train[-3], train[-1] - train[-2]
    if min(earlier, later) <= 0:
        return "feedback edges out of order"
    if steady and abs(later - earlier) > STEADY_TOLERANCE:
        return (f"feedback intervals of {earlier * 1e9:.4f} and {later * 1e9:.4f} ns, "
                f"not steady within {STEADY_TOLERANCE * 1e12:g} ps")
    return None


def train_period(feedback_edges):
    """Mean period of the steady train after the first feedback edge."""
    problem = train_problem(feedback_edges)
    if problem:
        raise edges.MeasurementError(problem)
    train = feedback_edges[1:]
    return (train[-1] - train[0]) / (len(train) - 1)


def start_shift(feedback_edges):
    """How far the first feedback edge lies after the steady edge train,
    extrapolated back from the second edge on."""
    period = train_period(feedback_edges)
    return feedback_edges[0] - (feedback_edges[1] - period)


def lock_point(low, high, target):
    """vctrl where the line through (vctrl, frequency) points low and high
    meets the target frequency."""
    (v_low, f_low), (v_high, f_high) = low, high
    if f_high == f_low:
        raise edges.MeasurementError("the two frequency runs gave the same frequency")
    return v_low + (target - f_low) * (v_high - v_low) / (f_high - f_low)


def count_devices(paths, top="nqc_top"):
    """MOSFETs, counted once per instance through the hierarchy of nqc_top."""
    bodies = {}
    current = None
    for path in paths:
        with open(path) as handle:
            joined = []
            for raw in handle:
                line = raw.strip()
                if line.startswith("+") and joined:
                    joined[-1] += " " + line[1:]
                else:
                    joined.append(line)
            for line in joined:
                lower = line.lower()
                if lower.startswith(".subckt"):
                    current = line.split()[1]
                    bodies[current] = []
                elif lower.startswith(".ends"):
                    current = None
                elif current and line and line[0] in "xX":
                    bodies[current].append(line)

    if top not in bodies:
        raise edges.MeasurementError(f"no subcircuit {top} in the netlists")
    counted = {}

    def count(name):
        if name in counted:
            return counted[name]
        total = 0
        for line in bodies.get(name, []):
            words = [word for word in line.split() if "=" not in word]
            target = words[-1]
            if "nfet" in target or "pfet" in target:
                total += 1
            elif target in bodies:
                total += count(target)
        counted[name] = total
        return total

    return count(top)


def tank_crossings(time, waves):
    """Rising zero crossings of the tank's differential voltage."""
    difference = [positive - negative for positive, negative in zip(waves["tank_p"], waves["tank_n"])]
    return edges.rising_edges(time, difference, 0.0)


# the pump, filter, pfd, feedback divider and retimer must come from the corner's own measurement
MODEL_MEASURED = ("icp_up", "icp_dn", "r_filter", "c1", "c2", "pfd_reset", "fb_delay", "retime_delay")


def model_errors(parameters, overrides, start, cycles, folder, reference=None, start_shift=0.0):
    """REF-to-FB errors of the SystemVerilog loop model (benches/model_step.sv)
    from a measured state at the first edge pair, with the retimer's start
    state among the overrides as the run's preset gives it. Given the run's own
    reference edges, the model's reference follows them, and otherwise it
    runs at the reference period from the first pair. The model's oscillators
    start without the run's late first feedback edge (start_shift, from the
    pre-run), so the later edges move by it to keep each pair's error."""
    missing = [name for name in MODEL_MEASURED if name not in parameters]
    if missing:
        raise edges.MeasurementError(f"no measured {', '.join(missing)} for the model")
    if any(name not in overrides for name in Preset().model_start()):
        raise edges.MeasurementError("no retimer start state for the model")
    os.makedirs(folder, exist_ok=True)
    edge_arguments = []
    if reference is not None:
        edge_arguments = [f"+ref_edges={write_reference(reference, cycles, folder, start_shift)}"]
    image = os.path.join(folder, "model_step.vvp")
    sources = [os.path.join(ROOT, "benches", "model_step.sv")]
    model = os.path.join(ROOT, "model")
    sources += sorted(os.path.join(model, name) for name in os.listdir(model) if name.endswith(".sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise edges.MeasurementError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    values = {name: value for name, value in parameters.items()
              if not name.startswith("lock_") and isinstance(value, (int, float))}
    values.update(overrides)
    arguments = [f"+{name}={float(value):.9g}" for name, value in sorted(values.items())]
    arguments += [f"+init_error={start['error']:.6e}", f"+init_vctrl={start['vctrl']:.6f}",
                  f"+init_vc1={start['vc1']:.6f}", f"+cycles={cycles}"] + edge_arguments
    result = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "model_step.log"), "w") as handle:
        handle.write(" ".join(arguments) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise edges.MeasurementError(f"the model's step bench failed, see {folder}/model_step.log")
    try:
        return agreement.read_errors(result.stdout, f"{folder}/model_step.log")
    except agreement.AgreementError as error:
        raise edges.MeasurementError(str(error)) from error


def write_reference(reference, cycles, folder, start_shift=0.0):
    """The model's reference file: each edge in seconds after the first, the
    run's first `cycles` edges and one more a period after the last, every
    edge after the first moved later by start_shift."""
    if len(reference) < cycles:
        raise edges.MeasurementError(f"{len(reference)} reference edges for {cycles} model cycles")
    if not all(math.isfinite(edge) for edge in reference[:cycles]):
        raise edges.MeasurementError("a reference edge is not finite")
    if not math.isfinite(start_shift) or abs(start_shift) >= REF_PERIOD / 4:
        raise edges.MeasurementError(f"start shift {start_shift!r} s cannot move the reference")
    offsets = [0.0] + [edge - reference[0] + start_shift for edge in reference[1:cycles]]
    offsets.append(offsets[-1] + REF_PERIOD)
    if any(later - earlier <= REF_PERIOD / 2 for earlier, later in zip(offsets, offsets[1:])):
        raise edges.MeasurementError("reference edges closer than half a period")
    path = os.path.join(folder, "ref_edges.txt")
    with open(path, "w") as handle:
        handle.write("0\n" + "".join(f"{offset:.9e}\n" for offset in offsets[1:]))
    return path


def drift(errors, window):
    """Slope of a least-squares line through the last `window` edge errors,
    in seconds a reference cycle. Positive means the feedback edge is falling
    further behind."""
    if len(errors) < max(window, 3):
        raise edges.MeasurementError(f"{len(errors)} edge errors, too few for a drift over {window}")
    tail = errors[-window:]
    if not all(math.isfinite(error) for error in tail):
        raise edges.MeasurementError("an edge error is not finite")
    middle = (window - 1) / 2
    mean = sum(tail) / window
    spread = sum((index - middle) ** 2 for index in range(window))
    return sum((index - middle) * (error - mean) for index, error in enumerate(tail)) / spread


def static_error(parameters):
    """Error at which the model's pump delivers no net charge a comparison.
    The wider pulse must pay for the offset charge and for the difference of
    the up and down currents over the reset pulse that both carry."""
    try:
        up = float(parameters["icp_up"])
        down = float(parameters["icp_dn"])
        reset = float(parameters["pfd_reset"])
        charge = float(parameters["pump_offset_charge"])
    except KeyError as error:
        raise edges.MeasurementError(f"no measured {error} for the static error") from error
    if not (up > 0 and down > 0 and math.isfinite(reset) and math.isfinite(charge)):
        raise edges.MeasurementError("the pump currents, reset and charge cannot give a static error")
    shortfall = (down - up) * reset - charge
    return shortfall / (up if shortfall >= 0 else down)


def model_gap(model, circuit, initial):
    """Gap of the model's error sequence from the circuit's, as a share of
    the initial error (model/agreement.py)."""
    try:
        return agreement.gap_pct(model, circuit, initial)
    except agreement.AgreementError as error:
        raise edges.MeasurementError(str(error)) from error


def first_pair_state(time, waves, reference, feedback):
    """Edge error, vctrl and the C1 node just before the earlier edge of the
    first pair, averaged over 0.5 ns against the ripple on vctrl."""
    error = edges.edge_errors(reference[:1], feedback)[0]
    moment = min(reference[0], reference[0] + error) - 20e-12
    begin = max(time[0], moment - 0.5e-9)
    return {
        "error": error,
        "vctrl": edges.mean_between(time, waves["vctrl"], begin, moment),
        "vc1": edges.mean_between(time, waves["nz"], begin, moment),
    }


def reference_edges(feedback, lag, cycles):
    """Reference edges `lag` after the first three feedback edges of a
    pre-run and then at the reference period, so that the pfd sees the same
    error at every pair while the oscillators settle. A negative lag places
    the reference ahead."""
    if len(feedback) < 3:
        raise edges.MeasurementError(f"{len(feedback)} feedback edges in the pre-run, expected 3")
    first = [edge + lag for edge in feedback[:3]]
    return first + [first[2] + count * REF_PERIOD for count in range(1, cycles - 2)]
