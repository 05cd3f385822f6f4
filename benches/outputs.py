#!/usr/bin/env python3
"""Quadrature after trim and untrimmed duty of the four clocks, at one corner
and mismatch sample, in one ngspice process.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import os
import re
import subprocess
import sys
import time as clock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import blocks, edges, loopdeck, quadrature  # noqa: E402

DECK = os.path.join(ROOT, "benches", "outputs.sp")
TARGET = 4.0e9
DETUNING_LIMIT = 2.0
FINE_CENTRE = 32
CODE_STEP = 16
# the third code stays 6 codes from the first two (about 30 mV at tt), well clear of the readings' spread
CODE_GAP = 6

# the model bench's lock band and vctrl at each process corner, and its Kvco there. The band
# is only the start: mismatch moves the vco by more than a band between samples, so the bench
# steps it as the logic does where vctrl would rail.
LOCK_GUESS = {"tt": (8, 0.92, 70.8e6), "ss": (7, 0.95, 68.3e6), "ff": (9, 0.94, 61.2e6)}
VCTRL_MIN, VCTRL_MAX = 0.5, 1.3

# free-running dividers, vco off, once at the band that the sample ends on
FREE_STOP = 10e-9
FREE_WINDOW = 4e-9
FREE_STEP = "10p"

# comparator alone, clocks stopped: clk rises at 4 ns + k x 8 ns and chop toggles every cycle.
# Each level is tried once in each chop state. The trim's decisions take the decision at the
# nearest level, so a comparator whose decision does not follow its input is seen as it is.
# The sweep stays at the reference rate, since at 2 and 4 ns the decision at zero input without
# mismatch followed the previous one and moved the tt trim by a code (doc/notes/outputs-bench-cpu.md).
COMPARE_LEVELS = [0.0] + [sign * level for level in (2.5e-3, 5e-3, 7.5e-3, 10e-3, 15e-3, 20e-3, 40e-3, 120e-3)
                          for sign in (1, -1)]
CLOCK_PERIOD = 8e-9
COMPARE_STEP = "200p"

# main run, a start at each band tried and then codes moved between stops. After a code step
# the dividers' phase settles in 1 to 2 ns, so each code's spacings and readings are the final
# values of an exponential fitted cycle by cycle. After the start the buffers' ac coupling
# settles for tens of ns, so code 32 waits longest.
START = 7.5e-9
MEASURE = 4e-9
# at ff a divider can still be pulling in a few ns after the kick, so the order is read later
ORDER_AT = 12.5e-9
CENTRE_FIT_FROM = 21e-9
CENTRE_STOP = 33e-9
CODE_SPAN = 6e-9
TRIM_SPAN = 9e-9
FIT_DELAY = 0.5e-9
MAIN_STOP = 100e-9
# 6 ps against 5 ps moved the trimmed error by 0.004 deg, the untrimmed by 0.012 deg and each duty by
# 0.004 point in tt sample 2 (build/runs/rot5c_tt and rot6_tt), for a third less CPU. At 8 ps the null
# moved by 0.66 code in ff sample 1 and the trim ended one code higher, 0.69 deg off (build/runs/new8_ff1
# against build/runs/o6_ff), so the step stays at 6 ps.
MAIN_STEP = "6p"

# chop toggles every 3 ns through the main run, so every window reads both rotations, and
# every code step and push falls on a toggle. The xor outputs take up to 1.4 ns to recover from
# a toggle at ss, and the rotation's gates kick the edges of the four clocks that come from
# 0.1 ns before to 0.75 ns after one, so those periods and edges are left out. The guard leaves
# three whole periods of each 3 ns state (doc/notes/benches-outputs-chop-guard.md).
CHOP_HALF = 3e-9
CHOP_GUARD = 1.45e-9
EDGE_KEEP_OUT = (0.1e-9, 0.75e-9)

# r1 case: ck_i pushed to 51% duty by a current into the output, the first push sized by the
# corner's gain and the next ones on the secant. The gains are those of the last pushes of samples
# 1 to 3 at each corner in build/runs/o6_tt, o6_ss and o6_ff (0.123 to 0.127, 0.074 to 0.075 and
# 0.228 to 0.230 mA a point), so the first push lands within about 0.05 point of 51%.
PULL_PER_POINT = {"tt": 0.125e-3, "ss": 0.0745e-3, "ff": 0.2285e-3}
PULL_TARGET = 51.0
PULL_AIM = 0.1
PULL_TOLERANCE = 0.2
PULL_TRIES = 4
PULL_SETTLE = 0.5e-9
PULL_SPAN = 2 * CHOP_HALF

COLUMNS = ["tank_p", "tank_n", "i_p", "i_n", "q_p", "q_n", "ck_i", "ck_ib", "ck_q", "ck_qb",
           "xor_iq", "xor_iqb", "qerr", "chop", "force_p", "force_n", "vctrl",
           "ib_i", "ib_ib", "ib_q", "ib_qb", "tail_i", "tail_ib", "tail_q", "tail_qb"]
VECTORS = ("v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n) v(ck_i) v(ck_ib) v(ck_q) v(ck_qb) "
           "v(xdetector.xor_iq) v(xdetector.xor_iqb) v(qerr) v(chop) v(force_p) v(force_n) v(vctrl) "
           "i(vib_buf0) i(vib_buf1) i(vib_buf2) i(vib_buf3) "
           "@m.xbuffer_i.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xbuffer_ib.xmtail.msky130_fd_pr__nfet_01v8[id] "
           "@m.xbuffer_q.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xbuffer_qb.xmtail.msky130_fd_pr__nfet_01v8[id]")
BUFFERS = (("i", "ck_i"), ("ib", "ck_ib"), ("q", "ck_q"), ("qb", "ck_qb"))

PROBLEMS = ("fatal", "singular matrix", "Timestep too small", "aborted", "Error on line", "error:", "not found",
            "unknown")
# the varactor model's cosh range message is harmless, as in the lock bench, and the operating
# point's homotopy at ff reports singular matrices before the transient op solves
HARMLESS = ("out of range for cosh", "warning: singular matrix")
KICK_TANK = 0.2
KICK_DIVIDER = 0.2
# a divider whose differential swing falls below the divider bench's lock limit, or whose buffers
# stop toggling, has quenched
SWING_MIN = 0.1


def bits(value, width=6):
    return [(value >> bit) & 1 for bit in range(width)]


class Session:
    """One interactive ngspice process on the deck, driven step by step."""

    def __init__(self, folder, deck_text):
        self.folder = folder
        self.steps = 0
        self.read_to = 0
        self.points = []
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(loopdeck.SPICEINIT)
        with open(os.path.join(folder, "outputs.sp"), "w") as handle:
            handle.write(deck_text)
        self.log_path = os.path.join(folder, "ngspice.log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(["ngspice", "-i", "outputs.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.send("rusage tranpoints")

    def send(self, *commands):
        """Run commands and wait until ngspice has done them; returns the log they wrote."""
        self.steps += 1
        marker = os.path.join(self.folder, "step.done")
        if os.path.exists(marker):
            os.remove(marker)
        try:
            self.process.stdin.write("\n".join(commands) + f"\nshell touch {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise edges.MeasurementError(f"ngspice has stopped, see {self.log_path}") from error
        while not os.path.exists(marker):
            if self.process.poll() is not None:
                raise edges.MeasurementError(f"ngspice exited with {self.process.returncode}, see {self.log_path}")
            clock.sleep(0.05)
        os.remove(marker)
        with open(self.log_path) as handle:
            handle.seek(self.read_to)
            text = handle.read()
            self.read_to = handle.tell()
        for line in text.splitlines():
            lowered = line.lower()
            if any(problem.lower() in lowered for problem in PROBLEMS) and not any(
                    harmless in lowered for harmless in HARMLESS):
                raise edges.MeasurementError(f"ngspice reported '{line.strip()}', see {self.log_path}")
        for found in re.findall(r"Transient timepoints\s*=\s*(\d+)", text):
            self.points.append(int(found))
        return text

    def waves(self, name):
        path = os.path.join(self.folder, name)
        if os.path.exists(path):
            os.remove(path)
        self.send("rusage tranpoints", "set wr_singlescale", f"wrdata {name} {VECTORS}")
        return edges.read_columns(path, COLUMNS)

    def trace(self, name, vectors, columns):
        """A few vectors of the current run, for a quick look between stops."""
        path = os.path.join(self.folder, name)
        if os.path.exists(path):
            os.remove(path)
        self.send("set wr_singlescale", f"wrdata {name} {' '.join(vectors)}")
        return edges.read_columns(path, columns)

    def cpu_seconds(self):
        with open(f"/proc/{self.process.pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def without_run(text):
    """The deck with its control block cut down to the save list, so that
    ngspice waits for the bench's own commands."""
    parts = text.split("\n.control\n")
    if len(parts) != 2 or "\n.endc" not in parts[1]:
        raise edges.MeasurementError("the deck has no single control block to replace")
    return parts[0] + f"\n.control\nsave {VECTORS}\n.endc\n.end\n"


def operating_currents(text):
    """Bias line currents from the initial transient solutions in a log, one list a run."""
    return [float(value) for value in re.findall(r"^vib_buf0#branch\s+(\S+)", text, re.MULTILINE)]


def rising(time, waves, threshold):
    return {name: edges.rising_edges(time, waves[name], threshold) for name in quadrature.OUTPUTS}


def keep_out(time, waves, threshold):
    """Intervals about each toggle of chop in which the clocks' edges are not used."""
    before, after = EDGE_KEEP_OUT
    return [(moment - before, moment + after) for moment in quadrature.toggles(time, waves["chop"], threshold)]


def differential_edges(time, waves, positive, negative):
    return edges.rising_edges(time, blocks.difference(waves[positive], waves[negative]), 0.0)


def segment(time, waves, threshold, start, stop, changed=None):
    """Spacings, the XOR reading in each chop state and the VCO frequency over
    one window. Where the code changed at `changed`, the spacings and the
    readings are the final values of an exponential fitted to them cycle by
    cycle from there on."""
    swings(time, waves, threshold, start, stop)
    found = rising(time, waves, threshold)
    kicks = keep_out(time, waves, threshold)
    difference = blocks.difference(waves["xor_iq"], waves["xor_iqb"])
    tank = differential_edges(time, waves, "tank_p", "tank_n")
    by_chop = quadrature.chopped_period_means(time, difference, found["ck_i"], waves["chop"], threshold,
                                              start, stop, CHOP_GUARD)
    result = {"vco": blocks.window_frequency(tank, start, stop)}
    if changed is None:
        result["readings"] = [sum(by_chop[state][1]) / len(by_chop[state][1]) for state in (0, 1)]
        result["spacings"] = quadrature.spacings(found, start, stop, kicks)
        return result
    series = [by_chop[0], by_chop[1]]
    chain = ("ck_i", "ck_q", "ck_ib", "ck_qb", "ck_i")
    for first, second in zip(chain, chain[1:]):
        series.append(quadrature.cycle_spacings(found[first], found[second], start, stop, kicks))
    # the readings give three or four chop periods each, so the edge spacings, about eleven cycles
    # each, set the time constant; the readings follow the same edges through the latches and XORs
    # within a period (doc/notes/outputs-settling-from-edges.md)
    finals, tau, remaining = quadrature.settled_together(series, changed, timing=range(2, len(series)))
    result["readings"] = finals[:2]
    result["spacings"] = [value % 360 for value in finals[2:]]
    result["tau"] = tau
    result["remaining_deg"] = max(remaining[2:])
    result["last_spacings"] = quadrature.spacings(found, stop - MEASURE / 2, stop, kicks)
    return result


def swings(time, waves, threshold, start, stop):
    """Both dividers' differential peak-to-peak. A divider whose swing has
    fallen below the limit, or whose two buffers no longer toggle, has
    quenched and stops the run."""
    found = {name: quadrature.differential_swing(time, waves[f"{name}_p"], waves[f"{name}_n"], start, stop)
             for name in ("i", "q")}
    expected = int((stop - start) * TARGET / 2) - 1
    for name, outputs in (("i", ("ck_i", "ck_ib")), ("q", ("ck_q", "ck_qb"))):
        counts = [len(quadrature.window_edges(edges.rising_edges(time, waves[output], threshold), start, stop))
                  for output in outputs]
        if found[name] < SWING_MIN or min(counts) < expected:
            raise edges.MeasurementError(
                f"divider {name.upper()} quenched: {found[name]:.3f} V peak to peak between {start * 1e9:.1f} and "
                f"{stop * 1e9:.1f} ns, and {outputs[0]} and {outputs[1]} rose {counts[0]} and {counts[1]} times "
                f"against {expected} or more")
    return found


def alter_code(supply, code):
    return [f"alter ifi{bit} dc={supply * level / 1e3:.6e}" for bit, level in enumerate(bits(code))]


def advance(session, moment, first=False, stop=None, step=MAIN_STEP):
    """Run on to `moment`, starting the transient where `first` is set."""
    commands = ["delete all", f"stop when time > {moment:.6e}"]
    if first:
        commands.append(f"tran 1p {stop:.6e} 0 {step}")
    else:
        commands.append("resume")
    return session.send(*commands)


def free_running(time, waves):
    """Both dividers' free-running frequencies at the end of a vco-off run."""
    start = time[-1] - FREE_WINDOW
    return (blocks.window_frequency(differential_edges(time, waves, "i_p", "i_n"), start, time[-1]),
            blocks.window_frequency(differential_edges(time, waves, "q_p", "q_n"), start, time[-1]))


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = os.environ["SIGNOFF_VDD"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    process = os.environ.get("SIGNOFF_PROCESS", corner)
    seed = os.environ.get("SIGNOFF_SEED", "")
    supply = float(vdd)
    threshold = supply / 2
    first_band, start_vctrl, kvco = LOCK_GUESS.get(process, LOCK_GUESS["tt"])
    pull_per_point = PULL_PER_POINT.get(process, PULL_PER_POINT["tt"])

    for link, target in (("header.spice", header), ("cells.spice", netlist)):
        path = os.path.join(folder, link)
        # signoff may already have put them here under these names
        if os.path.abspath(path) == os.path.abspath(target):
            continue
        if os.path.lexists(path):
            os.remove(path)
        os.symlink(os.path.abspath(target), path)
    # the deck's own run is left out, so the session starts with the comparator's
    with open(DECK) as handle:
        deck_text = blocks.fill_deck(handle.read(), {
            "band": first_band, "vctrl": f"{start_vctrl:.4f}", "fine_i": FINE_CENTRE, "vco_on": 0,
            "divider_on": 0, "force": 1, "chopping": 1, "chop_delay": f"{CLOCK_PERIOD:.4e}",
            "chop_half": f"{CLOCK_PERIOD:.4e}", "force_difference": COMPARE_LEVELS[0], "force_cm": f"{threshold:.4f}",
        })
    deck_text = without_run(deck_text)

    session = Session(folder, deck_text)
    stages = {}
    try:
        # comparator alone, each level in both chop states, one cycle each
        decisions = []
        cycles = [(level, chop) for level in COMPARE_LEVELS for chop in (0, 1)]
        compare_stop = CLOCK_PERIOD * (len(cycles) + 1)
        for cycle, (level, chop) in enumerate(cycles):
            if cycle > 0:
                session.send(f"alter vforce_p dc={threshold + level / 2:.6f}",
                             f"alter vforce_n dc={threshold - level / 2:.6f}")
            # stopped 1 ns into the next cycle, once chop has toggled and before clk rises
            advance(session, CLOCK_PERIOD * (cycle + 1) + 1e-9, first=cycle == 0, stop=compare_stop,
                    step=COMPARE_STEP)
            text = session.send("let qerr_now = v(qerr)[length(v(qerr))-1]",
                                "let chop_now = v(chop)[length(v(chop))-1]",
                                "echo decision $&qerr_now $&chop_now")
            match = re.findall(r"^decision (\S+) (\S+)\s*$", text, re.MULTILINE)
            if len(match) != 1:
                raise edges.MeasurementError(f"no comparator decision at cycle {cycle}")
            qerr_level, chop_level = (float(value) for value in match[0])
            # chop has toggled for the next cycle by the time of the stop
            if (chop_level > threshold) == bool(chop):
                raise edges.MeasurementError(f"chop is not in the expected state at cycle {cycle}")
            decisions.append((level, chop, int(qerr_level > threshold)))
        session.send("delete all", "resume", "rusage tranpoints")
        # from the start of ngspice, so the parse counts here
        stages["comparator"] = (session.cpu_seconds(), compare_stop, session.points[-1])
        crossings = [quadrature.comparator_crossings(decisions, chop) for chop in (0, 1)]
        if not crossings[0] or not crossings[1]:
            raise edges.MeasurementError("the comparator never changed its decision over the levels tried")
        # the crossing nearest zero in each chop state, and the side on which each decides raise
        thresholds = [min(crossings[chop], key=abs) for chop in (0, 1)]
        senses = [quadrature.comparator_sense(decisions, chop) for chop in (0, 1)]

        # band search: a start at each band, one step towards the window while vctrl would rail
        cpu = session.cpu_seconds()
        band = first_band
        trials = []
        while True:
            session.send("alterparam vco_on=1", "alterparam divider_on=1", "alterparam force=0",
                         "alterparam chopping=1", f"alterparam chop_delay={CHOP_HALF:.4e}",
                         f"alterparam chop_half={CHOP_HALF:.4e}", f"alterparam band={band}",
                         f"alterparam vctrl={start_vctrl:.4f}", "reset")
            advance(session, START, first=True, stop=MAIN_STOP)
            time, waves = session.waves("start.dat")
            held = (abs(waves["tank_p"][0] - waves["tank_n"][0] - KICK_TANK) < 1e-3
                    and abs(waves["i_p"][0] - waves["i_n"][0] - KICK_DIVIDER) < 1e-3
                    and abs(waves["q_p"][0] - waves["q_n"][0] - KICK_DIVIDER) < 1e-3)
            if not held:
                raise edges.MeasurementError("the main run lost its start kick")
            tank = differential_edges(time, waves, "tank_p", "tank_n")
            first_vco = blocks.window_frequency(tank, START - MEASURE, START)
            lock_vctrl = start_vctrl + (TARGET - first_vco) / kvco
            trials.append((band, first_vco, lock_vctrl))
            print(f"band trial {band}: vco {first_vco / 1e9:.5f} GHz at {start_vctrl:.3f} V, needs {lock_vctrl:.3f} V",
                  flush=True)
            moved = quadrature.next_band(band, lock_vctrl, VCTRL_MIN, VCTRL_MAX)
            if moved == band:
                break
            if any(moved == tried for tried, _, _ in trials):
                raise edges.MeasurementError(
                    f"bands {band} and {moved} both leave vctrl outside {VCTRL_MIN} to {VCTRL_MAX} V")
            band = moved
        stages["band"] = (session.cpu_seconds() - cpu, START * len(trials), session.points[-1])

        # main run from the last start, vctrl moved to 4.0 GHz
        cpu = session.cpu_seconds()
        swing_start = swings(time, waves, threshold, START - MEASURE, START)
        session.send(f"alter vc dc={lock_vctrl:.5f}")
        advance(session, ORDER_AT)
        time, waves = session.waves("order.dat")
        swings(time, waves, threshold, ORDER_AT - MEASURE, ORDER_AT)
        iq_swap = quadrature.order(quadrature.spacings(rising(time, waves, threshold), ORDER_AT - MEASURE, ORDER_AT))
        if iq_swap:
            # q leads, so the order step would set iq_swap
            session.send(f"alter iiq_swap dc={supply / 1e3:.6e}")

        def signals(entry):
            return [senses[chop] * (entry["readings"][chop] - thresholds[chop]) for chop in (0, 1)]

        moment = CENTRE_STOP
        advance(session, moment)
        windows = [(FINE_CENTRE, START, CENTRE_FIT_FROM, moment)]
        measured = {}
        # the second code lies towards the null, and the third near it
        for index in range(2):
            time, waves = session.waves(f"codes_{index}.dat")
            code_, changed, start, stop = windows[-1]
            measured[code_] = segment(time, waves, threshold, start, stop, changed)
            if index == 0:
                code = quadrature.second_code(FINE_CENTRE, sum(signals(measured[FINE_CENTRE])), CODE_STEP)
            else:
                code = quadrature.third_code(list(measured), [sum(signals(entry)) for entry in measured.values()],
                                             CODE_GAP)
            session.send(*alter_code(supply, code))
            changed = moment
            moment += CODE_SPAN
            advance(session, moment)
            windows.append((code, changed, changed + FIT_DELAY, moment))
        time, waves = session.waves("codes.dat")
        code_, changed, start, stop = windows[-1]
        measured[code_] = segment(time, waves, threshold, start, stop, changed)
        untrimmed_window = (CENTRE_STOP - MEASURE, CENTRE_STOP)
        swing_untrimmed = swings(time, waves, threshold, *untrimmed_window)
        # complement skews at the untrimmed code: each divider's differential rising crossing to its
        # falling one, and each output to its complement, less 180 degrees. The trim moves I and Ibar
        # together, so half the difference of the two outputs' skews stays after any trim.
        kicks_untrimmed = keep_out(time, waves, threshold)
        found_untrimmed = rising(time, waves, threshold)
        skews = {}
        for name in ("i", "q"):
            difference_wave = blocks.difference(waves[f"{name}_p"], waves[f"{name}_n"])
            up = edges.rising_edges(time, difference_wave, 0.0)
            down = edges.rising_edges(time, [-value for value in difference_wave], 0.0)
            skews[f"divider_{name}"] = quadrature.spacing_deg(up, down, *untrimmed_window) - 180
            skews[f"output_{name}"] = quadrature.spacing_deg(
                found_untrimmed[f"ck_{name}"], found_untrimmed[f"ck_{name}b"], *untrimmed_window,
                kicks_untrimmed) - 180
        untrimmed = measured[FINE_CENTRE]
        kicks = keep_out(time, waves, threshold)
        duties = {name: quadrature.duty(time, waves[name], threshold, *untrimmed_window, kicks)
                  for name in quadrature.OUTPUTS}
        index = [k for k, moment_ in enumerate(time) if untrimmed_window[0] <= moment_ <= untrimmed_window[1]]
        tails = {name: sum(waves[f"tail_{name}"][k] for k in index) / len(index) for name, _ in BUFFERS}
        biases = {name: -sum(waves[f"ib_{name}"][k] for k in index) / len(index) for name, _ in BUFFERS}
        vco_frequency = untrimmed["vco"]

        # each chop state's null with the comparator's threshold, then the logic's two passes. The
        # two states' half-difference still drifts with the start for tens of ns, while their mean
        # settles with the dividers, so each code keeps its own mean and every code takes the
        # half-difference of the last window.
        codes = sorted(measured)
        means = [0.5 * sum(signals(measured[code])) for code in codes]
        last = signals(measured[windows[-1][0]])
        half_difference = 0.5 * (last[0] - last[1])
        rebuilt = quadrature.rebuilt_signals(means, half_difference)
        readings = [[thresholds[chop] + senses[chop] * value for value in rebuilt[chop]] for chop in (0, 1)]
        nulls = [quadrature.pass_null(codes, readings[chop], thresholds[chop], senses[chop]) for chop in (0, 1)]
        slopes = [quadrature.local_slope(codes, rebuilt[chop], nulls[chop]) for chop in (0, 1)]

        def deciding(chop):
            return lambda value: quadrature.comparator_decision(
                decisions, chop, quadrature.reading_at(codes, readings[chop], value))

        end0, end1, code = quadrature.trim_with(deciding(0), deciding(1))

        # trimmed code
        session.send(*alter_code(supply, code))
        trim_changed = moment
        moment += TRIM_SPAN
        advance(session, moment)
        trimmed_window = (trim_changed + FIT_DELAY, moment)
        before_window = (moment - PULL_SPAN, moment)
        trace_time, trace = session.trace("pull.dat", ("v(ck_i)", "v(chop)"), ("ck_i", "chop"))
        pulls = [0.0]
        pull_duties = [quadrature.duty(trace_time, trace["ck_i"], threshold, *before_window,
                                       keep_out(trace_time, trace, threshold))]

        # r1 case: ck_i pushed to 51% duty, each push held for a whole chop cycle
        for attempt in range(PULL_TRIES):
            if attempt == 0:
                pull = quadrature.first_pull(pull_duties[0], PULL_TARGET, pull_per_point)
            else:
                pull = quadrature.next_pull(pulls, pull_duties, PULL_TARGET)
            session.send(f"alter ipull dc={pull:.6e}")
            pulled_window = (moment, moment + PULL_SPAN)
            moment += PULL_SPAN
            advance(session, moment)
            trace_time, trace = session.trace("pull.dat", ("v(ck_i)", "v(chop)"), ("ck_i", "chop"))
            pulls.append(pull)
            pull_duties.append(quadrature.duty(trace_time, trace["ck_i"], threshold,
                                               pulled_window[0] + PULL_SETTLE, pulled_window[1],
                                               keep_out(trace_time, trace, threshold)))
            if abs(pull_duties[-1] - PULL_TARGET) <= PULL_AIM:
                break
        time, waves = session.waves("outputs_main.dat")
        stages["main"] = (session.cpu_seconds() - cpu, moment - START, session.points[-1])
        swing_end = swings(time, waves, threshold, moment - MEASURE, moment)
        trimmed = segment(time, waves, threshold, *trimmed_window, trim_changed)
        before_pull = segment(time, waves, threshold, *before_window)
        pulled = segment(time, waves, threshold, *pulled_window)

        # free-running dividers at the band that the sample ends on, with the codes and vctrl put back
        cpu = session.cpu_seconds()
        session.send(*alter_code(supply, FINE_CENTRE), "alter ipull dc=0", "alter iiq_swap dc=0",
                     f"alter vc dc={start_vctrl:.5f}", "alterparam vco_on=0", "alterparam chopping=0",
                     "reset", "delete all", f"tran 1p {FREE_STOP:.4e} 0 {FREE_STEP}")
        free_i, free_q = free_running(*session.waves("free.dat"))
        stages["free"] = (session.cpu_seconds() - cpu, FREE_STOP, session.points[-1])
        log_text = open(session.log_path).read()
    finally:
        session.close()
    total_cpu = sum(stage[0] for stage in stages.values())

    # the bias line currents at each run's operating point show whether reset kept the mismatch
    currents = operating_currents(log_text)
    expected_runs = 2 + len(trials)
    if len(currents) < expected_runs:
        raise edges.MeasurementError(f"{len(currents)} operating points in the log, expected {expected_runs}")
    kept = max(currents) - min(currents) <= 1e-4 * abs(currents[0])

    # detector's null at the trimmed code, and with ck_i pushed (r1), each chop state placed by
    # its own slope and the null taken as their mean
    def null_at(entry):
        return sum(code - signals(entry)[chop] / slopes[chop] for chop in (0, 1)) / 2

    spacing_slopes = [quadrature.local_slope(codes, [measured[c]["spacings"][k] for c in codes], code)
                      for k in range(4)]

    def at_code(spacing_list, target):
        return [value + slope * (target - code) for value, slope in zip(spacing_list, spacing_slopes)]

    trimmed_null = null_at(trimmed)
    normal_at_null = at_code(trimmed["spacings"], trimmed_null)
    pushed = {"readings": [value + after - before for value, after, before in
                           zip(trimmed["readings"], pulled["readings"], before_pull["readings"])]}
    pushed_spacings = [value + after - before for value, after, before in
                       zip(trimmed["spacings"], pulled["spacings"], before_pull["spacings"])]
    pulled_null = null_at(pushed)
    at_pulled_null = at_code(pushed_spacings, pulled_null)

    detuning = {name: quadrature.detuning_pct(frequency, vco_frequency) for name, frequency in (("i", free_i),
                                                                                                  ("q", free_q))}
    untrimmed_errors = quadrature.edge_errors_deg(untrimmed["spacings"])
    trimmed_errors = quadrature.edge_errors_deg(trimmed["spacings"])
    r1_errors = quadrature.edge_errors_deg(at_pulled_null)

    if seed:
        print(f"sample_seed = {int(seed)}")
    print(f"band_first = {first_band}")
    print(f"band_steps = {len(trials) - 1}")
    print(f"band = {band}")
    print(f"vctrl_v = {lock_vctrl:.4f}")
    print(f"vco_first_ghz = {trials[-1][1] / 1e9:.5f}")
    print(f"vco_ghz = {vco_frequency / 1e9:.5f}")
    print(f"divider_free_i_ghz = {free_i / 1e9:.5f}")
    print(f"divider_free_q_ghz = {free_q / 1e9:.5f}")
    print(f"detuning_i_pct = {detuning['i']:.3f}")
    print(f"detuning_q_pct = {detuning['q']:.3f}")
    print(f"iq_swap = {iq_swap}")
    for name in ("i", "q"):
        print(f"divider_swing_{name}_v = {swing_start[name]:.3f} {swing_untrimmed[name]:.3f} {swing_end[name]:.3f}")
    for name, _ in BUFFERS:
        print(f"buffer_tail_ua_{name} = {tails[name] * 1e6:.2f}")
        print(f"buffer_bias_ua_{name} = {biases[name] * 1e6:.3f}")
    print(f"mismatch_kept = {int(kept)}")
    for name in ("divider_i", "divider_q", "output_i", "output_q"):
        print(f"complement_skew_{name}_deg = {skews[name]:.3f}")
    print(f"bias_line_ua_by_run = {' '.join(f'{-value * 1e6:.4f}' for value in currents)}")
    for value, _, _, _ in windows:
        entry = measured[value]
        state = signals(entry)
        print(f"code {value}: readings {entry['readings'][0] * 1e3:.3f} and {entry['readings'][1] * 1e3:.3f} mV, "
              f"signal mean {0.5 * (state[0] + state[1]) * 1e3:.3f} mV and half-difference "
              f"{0.5 * (state[0] - state[1]) * 1e3:.3f} mV, "
              f"spacings {' '.join(f'{s:.3f}' for s in entry['spacings'])} deg, vco {entry['vco'] / 1e9:.5f} GHz, "
              f"settling {entry['tau'] * 1e9:.2f} ns with {entry['remaining_deg']:.3f} deg to come")
    print(f"half_difference_mv = {half_difference * 1e3:.3f}")
    trimmed_state = signals(trimmed)
    print(f"half_difference_trimmed_mv = {0.5 * (trimmed_state[0] - trimmed_state[1]) * 1e3:.3f}")
    for chop in (0, 1):
        print(f"comparator_threshold_chop{chop}_mv = {thresholds[chop] * 1e3:.3f}")
        print(f"comparator_sense_chop{chop} = {senses[chop]:+d}")
        print(f"comparator_crossings_chop{chop} = {len(crossings[chop])}")
        print(f"comparator chop {chop}: " + " ".join(
            f"{level * 1e3:+.1f}:{'R' if qerr ^ chop else 'L'}" for level, state, qerr in sorted(decisions)
            if state == chop))
    for chop in (0, 1):
        print(f"signal_slope_chop{chop}_mv_per_code = {slopes[chop] * 1e3:.3f}")
        print(f"null_chop{chop}_code = {nulls[chop]:.3f}")
    print(f"null_code = {0.5 * (nulls[0] + nulls[1]):.3f}")
    print(f"sar_end_chop0 = {end0}")
    print(f"sar_end_chop1 = {end1}")
    print(f"sar_end_mean = {0.5 * (end0 + end1):.1f}")
    print(f"trim_code = {code}")
    print(f"untrimmed_error_i_to_q_deg = {untrimmed_errors[0]:.3f}")
    print(f"untrimmed_error_ib_to_qb_deg = {untrimmed_errors[1]:.3f}")
    print(f"untrimmed_error_deg = {quadrature.quadrature_error(untrimmed['spacings']):.3f}")
    for name, value in zip(("i_to_q", "q_to_ib", "ib_to_qb", "qb_to_i"), trimmed["spacings"]):
        print(f"spacing_{name}_deg = {value:.3f}")
    print(f"error_i_to_q_deg = {trimmed_errors[0]:.3f}")
    print(f"error_ib_to_qb_deg = {trimmed_errors[1]:.3f}")
    print(f"error_deg = {quadrature.quadrature_error(trimmed['spacings']):.3f}")
    print(f"trim_settling_ns = {trimmed['tau'] * 1e9:.2f}")
    print(f"trim_settling_remaining_deg = {trimmed['remaining_deg']:.3f}")
    print(f"error_last_window_deg = {quadrature.quadrature_error(trimmed['last_spacings']):.3f}")
    print(f"spacing_error_deg = {quadrature.largest_error(trimmed['spacings']):.3f}")
    for name in quadrature.OUTPUTS:
        print(f"duty_{name}_pct = {duties[name]:.3f}")
    print(f"duty_min_pct = {min(duties.values()):.3f}")
    print(f"duty_max_pct = {max(duties.values()):.3f}")
    print(f"trimmed_null_code = {trimmed_null:.3f}")
    print(f"mean_error_at_null_deg = {0.5 * (normal_at_null[0] + normal_at_null[2]) - 90:.3f}")
    print("r1 pushes: " + " ".join(f"{value * 1e3:.4f} mA:{duty:.3f}%" for value, duty in zip(pulls, pull_duties)))
    print(f"r1_pull_ma = {pulls[-1] * 1e3:.4f}")
    print(f"r1_duty_i_pct = {pull_duties[-1]:.3f}")
    print(f"r1_null_code = {pulled_null:.3f}")
    print(f"r1_null_shift_code = {pulled_null - trimmed_null:.3f}")
    print(f"r1_error_i_to_q_deg = {r1_errors[0]:.3f}")
    print(f"r1_error_ib_to_qb_deg = {r1_errors[1]:.3f}")
    print(f"r1_mean_error_deg = {0.5 * (r1_errors[0] + r1_errors[1]):.3f}")
    print(f"r1_error_deg = {quadrature.quadrature_error(at_pulled_null):.3f}")
    for name, (cpu, simulated, points) in stages.items():
        print(f"run {name}: {cpu:.1f} s CPU, {simulated * 1e9:.1f} ns, {points} time points")
    print(f"cpu_s = {total_cpu:.0f}")

    if not kept:
        raise edges.MeasurementError("the bias line current changed between runs, so reset drew new mismatch")
    if abs(pull_duties[-1] - PULL_TARGET) > PULL_TOLERANCE:
        raise edges.MeasurementError(
            f"the r1 case reached {pull_duties[-1]:.2f}% duty on ck_i, not {PULL_TARGET} +- {PULL_TOLERANCE}%")
    worst = max(abs(value) for value in detuning.values())
    if worst > DETUNING_LIMIT:
        raise edges.MeasurementError(
            f"divider detuning {worst:.2f}% at band {band} exceeds {DETUNING_LIMIT}%, so the trim is not judged")


if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, KeyError, OSError) as error:
        print(f"outputs bench failed: {error}", file=sys.stderr)
        sys.exit(1)
