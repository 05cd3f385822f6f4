"""Decks for the closed loop around nqc_top, on transistors or with the
behavioural oscillator and dividers."""

import os
import re
import subprocess

from . import edges

REF_PERIOD = 8e-9
REF_EDGE = 50e-12
REF_RESISTANCE = 50
OUTPUT_LOAD = "150f"
MAX_STEP = "5p"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
"""

OSCILLATOR_INSTANCES = ("Xvco", "Xcoil_vco", "Xdividers", "Xcoil_i", "Xcoil_q")


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


class Preset:
    """Codes and voltages that a calibration would have loaded."""

    def __init__(self, band=8, fine_i=32, fine_q=32, iq_swap=0, vctrl=0.9, initial=None):
        self.band = band
        self.fine_i = fine_i
        self.fine_q = fine_q
        self.iq_swap = iq_swap
        self.vctrl = vctrl
        self.initial = dict(initial or {})

    def pins(self):
        levels = {"en": 1, "hold": 0, "chop": 0, "iq_swap": self.iq_swap, "wide": 1}
        for index, bit in enumerate(code_bits(self.band, 4)):
            levels[f"band{3 - index}"] = bit
        for name, fine in (("i", self.fine_i), ("q", self.fine_q)):
            bits = code_bits(self.band, 4) + code_bits(fine, 6)
            for index, bit in enumerate(bits):
                levels[f"trim_{name}{9 - index}"] = bit
        return levels


TOP_PORTS = (
    "vdd 0 ref en hold chop iq_swap wide band3 band2 band1 band0 "
    "trim_i9 trim_i8 trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 "
    "trim_q9 trim_q8 trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 "
    "ck_i ck_ib ck_q ck_qb fb fb4 clk vctrl vc_low vc_high qerr order"
)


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


def deck(header, netlists, top, vdd, preset, ref_first, stop, data_path, title, force_vctrl=None):
    supply = float(vdd)
    lines = [title]
    lines.append(f".include {header}")
    for netlist in netlists:
        lines.append(f".include {netlist}")
    lines.append(f"Vdd vdd 0 {supply}")
    lines.append(
        f"Vref ref_source 0 pulse(0 {supply} {ref_first:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})"
    )
    lines.append(f"Rref ref_source ref {REF_RESISTANCE}")
    for pin, level in preset.pins().items():
        lines.append(f"V{pin} {pin} 0 {supply * level}")
    lines.append(f"Xtop {TOP_PORTS} {top}")
    for output in ("ck_i", "ck_ib", "ck_q", "ck_qb"):
        lines.append(f"Cload_{output} {output} 0 {OUTPUT_LOAD}")
    if force_vctrl is not None:
        # open-loop frequency run: vctrl held by the bench
        lines.append(f"Vforce vctrl_force 0 {force_vctrl}")
        lines.append("Rforce vctrl_force vctrl 1")
    vctrl = preset.vctrl if force_vctrl is None else force_vctrl
    initial = {"v(vctrl)": vctrl, "v(xtop.xfilter.nz)": vctrl}
    initial.update(preset.initial)
    lines.append(".ic " + " ".join(f"{node}={value}" for node, value in initial.items()))
    lines.append(".options method=trap")
    lines.append(f".tran 1p {stop:.6e} 0 {MAX_STEP}")
    lines.append(".control")
    lines.append("run")
    lines.append("rusage tranpoints traniter")
    lines.append("set wr_singlescale")
    lines.append(f"wrdata {data_path} v(ref) v(fb) i(vdd) v(vctrl)")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


class Run:
    """One ngspice run in its own files of the run folder."""

    def __init__(self, folder, name):
        self.folder = folder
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
        # the kit's varactor model can print a range error from cosh at the operating
        # point and still solve, so only fatal messages and a short run fail here
        for marker in ("fatal", "singular matrix", "Timestep too small", "aborted"):
            if marker in log_text:
                raise edges.MeasurementError(f"ngspice reported '{marker}', see {self.log_path}")
        match = re.search(r"Transient timepoints\s*=\s*(\d+)", log_text)
        if not match:
            raise edges.MeasurementError(f"no time-point count in {self.log_path}")
        self.points = int(match.group(1))
        time, waves = edges.read_columns(self.data_path, ["ref", "fb", "idd", "vctrl"])
        if time[-1] < self.stop * (1 - 1e-6):
            raise edges.MeasurementError(f"the run stopped at {time[-1]:.4e} s of {self.stop:.4e} s")
        return time, waves

    def simulate(self, text, stop):
        self.start(text, stop)
        return self.finish()


def feedback_frequency(time, values, threshold, after):
    """Mean frequency of the rising edges after `after`, by a least-squares
    fit of edge time against edge number."""
    found = [edge for edge in edges.rising_edges(time, values, threshold) if edge > after]
    if len(found) < 3:
        raise edges.MeasurementError(f"{len(found)} feedback edges after {after:.3e} s, too few for a frequency")
    count = len(found)
    mean_index = (count - 1) / 2
    mean_time = sum(found) / count
    slope = sum((index - mean_index) * (edge - mean_time) for index, edge in enumerate(found))
    slope /= sum((index - mean_index) ** 2 for index in range(count))
    return 1 / slope


def start_shift(feedback_edges):
    """How far the first feedback edge lies after the steady edge train,
    extrapolated back from the second edge on."""
    train = feedback_edges[1:]
    if len(train) < 3:
        raise edges.MeasurementError("too few feedback edges for the edge train")
    period = (train[-1] - train[0]) / (len(train) - 1)
    return feedback_edges[0] - (train[0] - period)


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
