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

# the model bench's lock band and vctrl at each process corner, and its Kvco there; mismatch
# moves the vco by more than a band between samples (doc/notes/outputs-band-per-sample.md)
LOCK_GUESS = {"tt": (8, 0.92, 70.8e6), "ss": (7, 0.95, 68.3e6), "ff": (9, 0.94, 61.2e6)}
VCTRL_MIN, VCTRL_MAX = 0.5, 1.3

# free-running dividers, vco off
FREE_STOP = 10e-9
FREE_WINDOW = 4e-9
FREE_STEP = "10p"

# comparator alone, clocks stopped: clk rises at 4 ns + k x 8 ns and chop toggles every cycle.
# Each level is tried once in each chop state. The trim's decisions take the decision at the
# nearest level, so a comparator whose decision does not follow its input is seen as it is.
COMPARE_LEVELS = [0.0] + [sign * level for level in (2.5e-3, 5e-3, 7.5e-3, 10e-3, 15e-3, 20e-3, 30e-3, 40e-3,
                                                     60e-3, 80e-3, 120e-3)
                          for sign in (1, -1)]
CLOCK_PERIOD = 8e-9
COMPARE_STEP = "200p"

# main run, one start and then codes moved between stops. After a code step the dividers'
# phase settles in 1 to 2 ns, so each code's spacings and reading are the final values of
# an exponential fitted cycle by cycle. After the start the buffers' ac coupling (130 fF into
# 40 kOhm) settles in about 5 ns, so code 32 waits longest.
START = 12e-9
MEASURE = 4e-9
CENTRE_FIT_FROM = 20e-9
CENTRE_STOP = 32e-9
CODE_SPAN = 7e-9
TRIM_SPAN = 8e-9
FIT_DELAY = 0.5e-9
PULL_SETTLE = 1e-9
PULL_MEASURE = 2e-9
MAIN_STEP = "5p"

# pushed into ck_i for about 51% duty, from a tt run (2.51 mA moved the duty by 25.7 points)
PULL_PER_POINT = 0.098e-3
PULL_TARGET = 51.0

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


def operating_currents(text):
    """Bias line currents from the initial transient solutions in a log, one list a run."""
    return [float(value) for value in re.findall(r"^vib_buf0#branch\s+(\S+)", text, re.MULTILINE)]


def rising(time, waves, threshold):
    return {name: edges.rising_edges(time, waves[name], threshold) for name in quadrature.OUTPUTS}


def differential_edges(time, waves, positive, negative):
    return edges.rising_edges(time, blocks.difference(waves[positive], waves[negative]), 0.0)


def segment(time, waves, threshold, start, stop, changed=None):
    """Spacings, XOR reading and VCO frequency over one window. Where the
    code changed at `changed`, the spacings and the reading are the final
    values of an exponential fitted to them cycle by cycle from there on."""
    found = rising(time, waves, threshold)
    difference = blocks.difference(waves["xor_iq"], waves["xor_iqb"])
    tank = differential_edges(time, waves, "tank_p", "tank_n")
    result = {"vco": blocks.window_frequency(tank, start, stop)}
    if changed is None:
        result["reading"] = quadrature.mean_over_periods(time, difference, found["ck_i"], start, stop)
        result["spacings"] = quadrature.spacings(found, start, stop)
        return result
    series = [quadrature.period_means(time, difference, found["ck_i"], start, stop)]
    chain = ("ck_i", "ck_q", "ck_ib", "ck_qb", "ck_i")
    for first, second in zip(chain, chain[1:]):
        series.append(quadrature.cycle_spacings(found[first], found[second], start, stop))
    finals, tau, remaining = quadrature.settled_together(series, changed)
    result["reading"] = finals[0]
    result["spacings"] = [value % 360 for value in finals[1:]]
    result["tau"] = tau
    result["remaining_deg"] = max(remaining[1:])
    result["last_spacings"] = quadrature.spacings(found, stop - MEASURE / 2, stop)
    return result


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
    band, vctrl, kvco = LOCK_GUESS.get(process, LOCK_GUESS["tt"])

    for link, target in (("header.spice", header), ("cells.spice", netlist)):
        path = os.path.join(folder, link)
        # signoff may already have put them here under these names
        if os.path.abspath(path) == os.path.abspath(target):
            continue
        if os.path.lexists(path):
            os.remove(path)
        os.symlink(os.path.abspath(target), path)
    with open(DECK) as handle:
        deck_text = blocks.fill_deck(handle.read(), {
            "band": band, "vctrl": f"{vctrl:.4f}", "fine_i": FINE_CENTRE, "vco_on": 0, "divider_on": 1,
            "stop": f"{FREE_STOP:.4e}", "max_step": FREE_STEP, "force_cm": f"{threshold:.4f}",
        })

    session = Session(folder, deck_text)
    stages = {}
    try:
        # free-running dividers at the band code, vco off
        time, waves = edges.read_columns(os.path.join(folder, "outputs.dat"), COLUMNS)
        stages["free"] = (session.cpu_seconds(), FREE_STOP, session.points[-1])
        start = time[-1] - FREE_WINDOW
        free_i = blocks.window_frequency(differential_edges(time, waves, "i_p", "i_n"), start, time[-1])
        free_q = blocks.window_frequency(differential_edges(time, waves, "q_p", "q_n"), start, time[-1])

        # comparator alone, each level in both chop states, one cycle each
        cpu = session.cpu_seconds()
        session.send("alterparam vco_on=0", "alterparam divider_on=0", "alterparam force=1",
                     "alterparam chopping=1", f"alterparam force_difference={COMPARE_LEVELS[0]}", "reset")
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
        stages["comparator"] = (session.cpu_seconds() - cpu, compare_stop, session.points[-1])
        crossings = [quadrature.comparator_crossings(decisions, chop) for chop in (0, 1)]
        if not crossings[0] or not crossings[1]:
            raise edges.MeasurementError("the comparator never changed its decision over the levels tried")
        # the crossing nearest zero in each chop state
        threshold_chop0 = min(crossings[0], key=abs)
        threshold_chop1 = min(crossings[1], key=abs)
        offset = 0.5 * (threshold_chop0 - threshold_chop1)

        # main run: start at the guessed lock point, then correct vctrl
        cpu = session.cpu_seconds()
        main_stop = 80e-9
        session.send("alterparam vco_on=1", "alterparam divider_on=1", "alterparam force=0",
                     "alterparam chopping=0", f"alterparam vctrl={vctrl:.4f}", "reset")
        advance(session, START, first=True, stop=main_stop)
        time, waves = session.waves("start.dat")
        held = (abs(waves["tank_p"][0] - waves["tank_n"][0] - KICK_TANK) < 1e-3
                and abs(waves["i_p"][0] - waves["i_n"][0] - KICK_DIVIDER) < 1e-3
                and abs(waves["q_p"][0] - waves["q_n"][0] - KICK_DIVIDER) < 1e-3)
        if not held:
            raise edges.MeasurementError("the main run lost its start kick")
        tank = differential_edges(time, waves, "tank_p", "tank_n")
        first_vco = blocks.window_frequency(tank, START - MEASURE, START)
        lock_vctrl = vctrl + (TARGET - first_vco) / kvco
        if not VCTRL_MIN <= lock_vctrl <= VCTRL_MAX:
            raise edges.MeasurementError(
                f"band {band} needs vctrl {lock_vctrl:.3f} V for {TARGET / 1e9:.1f} GHz, outside "
                f"{VCTRL_MIN} to {VCTRL_MAX} V ({first_vco / 1e9:.4f} GHz at {vctrl:.3f} V)")
        start_spacings = quadrature.spacings(rising(time, waves, threshold), START - MEASURE, START)
        iq_swap = quadrature.order(start_spacings)
        commands = [f"alter vc dc={lock_vctrl:.5f}"]
        if iq_swap:
            # q leads, so the order step would set iq_swap
            commands.append(f"alter iiq_swap dc={supply / 1e3:.6e}")
        session.send(*commands)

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
                code = quadrature.second_code(FINE_CENTRE, measured[FINE_CENTRE]["reading"], CODE_STEP)
            else:
                code = quadrature.third_code(list(measured), [entry["reading"] for entry in measured.values()])
            session.send(*alter_code(supply, code))
            changed = moment
            moment += CODE_SPAN
            advance(session, moment)
            windows.append((code, changed, changed + FIT_DELAY, moment))
        time, waves = session.waves("codes.dat")
        code_, changed, start, stop = windows[-1]
        measured[code_] = segment(time, waves, threshold, start, stop, changed)
        untrimmed_window = (CENTRE_STOP - MEASURE, CENTRE_STOP)
        untrimmed = measured[FINE_CENTRE]
        duties = {name: quadrature.duty(time, waves[name], threshold, *untrimmed_window) for name in quadrature.OUTPUTS}
        index = [k for k, moment_ in enumerate(time) if untrimmed_window[0] <= moment_ <= untrimmed_window[1]]
        tails = {name: sum(waves[f"tail_{name}"][k] for k in index) / len(index) for name, _ in BUFFERS}
        biases = {name: -sum(waves[f"ib_{name}"][k] for k in index) / len(index) for name, _ in BUFFERS}
        vco_frequency = untrimmed["vco"]

        # null, comparator offset and the logic's rounding
        codes = sorted(measured)
        readings = [measured[code]["reading"] for code in codes]
        null = quadrature.null_code(codes, readings)
        null_chop0 = quadrature.null_code(codes, readings, threshold_chop0)
        null_chop1 = quadrature.null_code(codes, readings, threshold_chop1)

        def deciding(chop):
            return lambda value: quadrature.comparator_decision(
                decisions, chop, quadrature.reading_at(codes, readings, value))

        end0, end1, code = quadrature.trim_with(deciding(0), deciding(1))
        reading_slope = quadrature.local_slope(codes, readings, null)

        # trimmed code, then ck_i pushed towards 51% duty
        session.send(*alter_code(supply, code))
        trim_changed = moment
        moment += TRIM_SPAN
        advance(session, moment)
        trimmed_window = (trim_changed + FIT_DELAY, moment)
        pull = max(PULL_TARGET - duties["ck_i"], 0.0) * PULL_PER_POINT
        session.send(f"alter ipull dc={pull:.6e}")
        moment += PULL_SETTLE + PULL_MEASURE
        advance(session, moment)
        pulled_window = (moment - PULL_MEASURE, moment)
        time, waves = session.waves("outputs_main.dat")
        stages["main"] = (session.cpu_seconds() - cpu, moment, session.points[-1])
        trimmed = segment(time, waves, threshold, *trimmed_window, trim_changed)
        before_pull = segment(time, waves, threshold, trimmed_window[1] - PULL_MEASURE, trimmed_window[1])
        pulled = segment(time, waves, threshold, *pulled_window)
        pulled_duty = quadrature.duty(time, waves["ck_i"], threshold, *pulled_window)
        log_text = open(session.log_path).read()
    finally:
        session.close()
    total_cpu = sum(stage[0] for stage in stages.values())

    # the bias line currents at each run's operating point show whether reset kept the mismatch
    currents = operating_currents(log_text)
    if len(currents) < 3:
        raise edges.MeasurementError(f"{len(currents)} operating points in the log, expected 3")
    kept = max(currents) - min(currents) <= 1e-4 * abs(currents[0])

    # r1: the change that the push on ck_i makes, added to the settled values at the
    # trimmed code, and each null placed by the reading's slope
    spacing_slopes = [quadrature.local_slope(codes, [measured[c]["spacings"][k] for c in codes], code)
                      for k in range(4)]
    trimmed_null = code - trimmed["reading"] / reading_slope
    normal_at_null = [value + slope * (trimmed_null - code)
                      for value, slope in zip(trimmed["spacings"], spacing_slopes)]
    pulled_reading = trimmed["reading"] + pulled["reading"] - before_pull["reading"]
    pulled_spacings = [value + after - before for value, after, before in
                       zip(trimmed["spacings"], pulled["spacings"], before_pull["spacings"])]
    pulled_null = code - pulled_reading / reading_slope
    at_pulled_null = [value + slope * (pulled_null - code) for value, slope in zip(pulled_spacings, spacing_slopes)]

    detuning = {name: quadrature.detuning_pct(frequency, vco_frequency) for name, frequency in (("i", free_i),
                                                                                                  ("q", free_q))}

    if seed:
        print(f"sample_seed = {int(seed)}")
    print(f"band = {band}")
    print(f"vctrl_v = {lock_vctrl:.4f}")
    print(f"vco_first_ghz = {first_vco / 1e9:.5f}")
    print(f"vco_ghz = {vco_frequency / 1e9:.5f}")
    print(f"divider_free_i_ghz = {free_i / 1e9:.5f}")
    print(f"divider_free_q_ghz = {free_q / 1e9:.5f}")
    print(f"detuning_i_pct = {detuning['i']:.3f}")
    print(f"detuning_q_pct = {detuning['q']:.3f}")
    print(f"iq_swap = {iq_swap}")
    for name, _ in BUFFERS:
        print(f"buffer_tail_ua_{name} = {tails[name] * 1e6:.2f}")
        print(f"buffer_bias_ua_{name} = {biases[name] * 1e6:.3f}")
    print(f"mismatch_kept = {int(kept)}")
    print(f"bias_line_ua_by_run = {' '.join(f'{-value * 1e6:.4f}' for value in currents)}")
    for value, _, _, _ in windows:
        entry = measured[value]
        print(f"code {value}: reading {entry['reading'] * 1e3:.3f} mV, spacings "
              f"{' '.join(f'{s:.3f}' for s in entry['spacings'])} deg, vco {entry['vco'] / 1e9:.5f} GHz, "
              f"settling {entry['tau'] * 1e9:.2f} ns with {entry['remaining_deg']:.3f} deg to come")
    print(f"comparator_threshold_chop0_mv = {threshold_chop0 * 1e3:.3f}")
    print(f"comparator_threshold_chop1_mv = {threshold_chop1 * 1e3:.3f}")
    print(f"comparator_offset_mv = {offset * 1e3:.3f}")
    for chop in (0, 1):
        print(f"comparator_crossings_chop{chop} = {len(crossings[chop])}")
        print(f"comparator chop {chop}: " + " ".join(
            f"{level * 1e3:+.1f}:{'R' if qerr ^ chop else 'L'}" for level, state, qerr in sorted(decisions)
            if state == chop))
    print(f"reading_slope_mv_per_code = {reading_slope * 1e3:.3f}")
    print(f"null_code = {null:.3f}")
    print(f"null_chop0_code = {null_chop0:.3f}")
    print(f"null_chop1_code = {null_chop1:.3f}")
    print(f"sar_end_chop0 = {end0}")
    print(f"sar_end_chop1 = {end1}")
    print(f"trim_code = {code}")
    print(f"untrimmed_error_deg = {quadrature.quadrature_error(untrimmed['spacings']):.3f}")
    for name, value in zip(("i_to_q", "q_to_ib", "ib_to_qb", "qb_to_i"), trimmed["spacings"]):
        print(f"spacing_{name}_deg = {value:.3f}")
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
    print(f"r1_pull_ma = {pull * 1e3:.3f}")
    print(f"r1_duty_i_pct = {pulled_duty:.3f}")
    print(f"r1_null_code = {pulled_null:.3f}")
    print(f"r1_mean_error_deg = {0.5 * (at_pulled_null[0] + at_pulled_null[2]) - 90:.3f}")
    print(f"r1_error_deg = {quadrature.quadrature_error(at_pulled_null):.3f}")
    for name, (cpu, simulated, points) in stages.items():
        print(f"run {name}: {cpu:.1f} s CPU, {simulated * 1e9:.1f} ns, {points} time points")
    print(f"cpu_s = {total_cpu:.0f}")

    if not kept:
        raise edges.MeasurementError("the bias line current changed between runs, so reset drew new mismatch")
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
