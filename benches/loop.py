#!/usr/bin/env python3
"""Loop at one corner in two runs, the settling run in the phase domain and
ten reference cycles of the whole transistor loop started in lock, and the
loop model against the settling run.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import blocks, edges, loopdeck  # noqa: E402

TARGET = 4.0e9
SETTLED_WINDOW = 8

# settling run: the reference lags every feedback edge by SETTLE_LAG at the start.
# The error overshoots near the 34th cycle at tt and then returns on the tail
# of the filter's zero, which at ff still moves it by 0.2 ps a cycle at the 88th,
# so the run lasts until the tail moves less than 0.2 ps a cycle at every corner.
SETTLE_CYCLES = 128
SETTLE_LAG = 60e-12
# the settling run's fastest transistors are the feedback divider's last stage at
# 250 MHz, so 10 ps keeps 400 steps a cycle there and 10 across the pump's pulses
SETTLE_STEP = "10p"

# transistor run: the reference lags by HOLD_LAG, and every pair sees it at the start
HOLD_CYCLES = 10
HOLD_LAG = 20e-12

# vctrl ripples at twice the vco frequency
RIPPLE = 1 / (2 * TARGET)
STEP_WINDOW = 12 * RIPPLE
LEAST_SPREAD = 2e-12

# pre-runs with the reference held low give the first four feedback edges. The
# first comes within a reference period wherever the feedback divider's count
# starts (the latest fourth edge near 32 ns at ff), and a pre-run whose edges are
# not yet a steady train runs again for LONG_PRE_RUN.
PRE_RUN = 35e-9
LONG_PRE_RUN = 43e-9
HELD_LOW = 1.0
# the tank's start-up drift has mostly gone by then
VCO_AFTER = 16e-9

HOLD_PROBES = loopdeck.PROBES + (("nz", "v(xtop.xfilter.nz)"), ("tank_p", "v(xtop.tank_p)"),
                                 ("tank_n", "v(xtop.tank_n)"), ("i_p", "v(xtop.i_p)"), ("i_n", "v(xtop.i_n)"),
                                 ("ck_i", "v(ck_i)"))
SETTLE_PROBES = loopdeck.PROBES + (("nz", "v(xtop.xfilter.nz)"),)


def frequency(crossings, after):
    """Mean frequency of crossings after a moment, by a least-squares fit."""
    found = [moment for moment in crossings if moment > after]
    return edges.train_frequency(found, f"tank crossings after {after:.3e} s")


def new_run(folder, name, probes):
    return loopdeck.Run(os.path.join(folder, name), name, probes)


def lock_values(parameters):
    band, vctrl, kvco = blocks.lock_figures(parameters)
    try:
        v0 = float(parameters["vco_v0"])
        f_band8 = float(parameters["vco_f_band8"])
        step = float(parameters["vco_band_step"])
    except KeyError as error:
        raise edges.MeasurementError(f"the corner's parameters lack {error}") from error
    return band, vctrl, kvco, v0, f_band8, step


def correction(errors, time, vctrl, reference, parameters):
    """Pump gain and balance from the vctrl step at each pair, each side of it
    taken from a line through twelve ripple periods of vctrl, which carries
    the filter's own drift across the pulse. The correction has the right
    sign where more lag gives more up charge, with a gain (step slope times
    C2) within a factor of two of the measured pump current, and Kvco is
    positive. The balance is the error at which the step vanishes."""
    steps = []
    for edge in reference[:len(errors)]:
        before = edges.line_at(time, vctrl, edge - STEP_WINDOW - 0.1e-9, edge - 0.1e-9, edge, RIPPLE)
        after = edges.line_at(time, vctrl, edge + 0.4e-9, edge + 0.4e-9 + STEP_WINDOW, edge, RIPPLE)
        steps.append(after - before)
    slope, balance = edges.step_response(errors, steps, LEAST_SPREAD)
    gain = slope * parameters["c2"]
    current = (parameters["icp_up"] + parameters["icp_dn"]) / 2
    right = parameters["kvco"] > 0 and current / 2 <= gain <= 2 * current
    return (1 if right else 0), gain, balance, steps


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = os.environ["SIGNOFF_VDD"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    supply = float(vdd)
    threshold = supply / 2
    top = [netlist, os.path.join(ROOT, "spice", "nqc_top.spice")]

    parameters = blocks.measure(header, netlist, os.path.join(folder, "blocks"), vdd, corner)
    band, vctrl_lock, kvco, v0, f_band8, step = lock_values(parameters)
    measure_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    measure_cpu = measure_cpu.ru_utime + measure_cpu.ru_stime

    # phase-domain clock on the measured band curve, into the feedback divider's last stage
    behavioural = {"f0": f"{f_band8:.6e}", "kv": f"{kvco:.6e}", "v0": f"{v0:.6f}",
                   "fstep": f"{step:.6e}", "band_ref": "8"}
    top_path = os.path.join(folder, "nqc_top_phase.spice")
    with open(os.path.join(ROOT, "spice", "nqc_top.spice")) as top_file, \
            open(os.path.join(ROOT, "spice", "nqc_feedback_divider.spice")) as divider_file:
        text = loopdeck.phase_domain_top(top_file.read(), divider_file.read(), behavioural)
    with open(top_path, "w") as handle:
        handle.write(text)
    behavioural_netlists = [netlist, os.path.join(ROOT, "model", "nqc_feedback_clock_bhv.spice"), top_path]
    # the phase-domain loop starts at its own lock point, where fb runs at exactly the reference period
    settle_vctrl = v0 + (TARGET - f_band8 + (band - 8) * step) / kvco
    settle_preset = loopdeck.Preset(band=band, vctrl=settle_vctrl, initial=loopdeck.phase_domain_kick(supply))
    hold_preset = loopdeck.Preset(band=band, vctrl=vctrl_lock, initial=loopdeck.start_kick(supply))

    # pre-runs and then the two runs side by side, or one ngspice run at a time
    # where NQC_SPICE_SLOTS is 1
    side_by_side = int(os.environ.get("NQC_SPICE_SLOTS", "2")) > 1
    settle_pre = new_run(folder, "settle_pre", SETTLE_PROBES)
    hold_pre = new_run(folder, "hold_pre", HOLD_PROBES)
    hold = new_run(folder, "hold", HOLD_PROBES)

    def settle_pre_deck(stop):
        return loopdeck.deck(header, behavioural_netlists, "nqc_top_phase", vdd, settle_preset, HELD_LOW, stop,
                             settle_pre.data_path, f"nilquadclock settling pre-run {corner}",
                             force_vctrl=settle_vctrl, probes=SETTLE_PROBES, max_step=SETTLE_STEP)

    def hold_pre_deck(stop):
        return loopdeck.deck(header, top, "nqc_top", vdd, hold_preset, HELD_LOW, stop,
                             hold_pre.data_path, f"nilquadclock transistor pre-run {corner}",
                             force_vctrl=vctrl_lock, probes=HOLD_PROBES)

    # a failed transistor pre-run is reported once the settling run is measured
    transistor = {}

    def start_hold():
        try:
            # the transistor run takes no start shift, and at ff its tank still drifts
            # about 1 ps an interval at 43 ns, so its train need not be steady
            time, waves, found = loopdeck.pre_run_edges(hold_pre, hold_pre_deck, threshold, LONG_PRE_RUN,
                                                        steady=False)
            transistor["vco_offset"] = frequency(loopdeck.tank_crossings(time, waves), VCO_AFTER) - TARGET
            hold_reference = loopdeck.reference_edges(found, HOLD_LAG, HOLD_CYCLES + 1)
            hold_stop = hold_reference[-1] + 0.5e-9
            hold.start(loopdeck.deck(header, top, "nqc_top", vdd, hold_preset, hold_reference, hold_stop,
                                     hold.data_path, f"nilquadclock transistor run {corner}", probes=HOLD_PROBES),
                       hold_stop)
            transistor["started"] = True
        except edges.MeasurementError as error:
            transistor["failure"] = error

    settle_pre.start(settle_pre_deck(PRE_RUN), PRE_RUN)
    if side_by_side:
        hold_pre.start(hold_pre_deck(PRE_RUN), PRE_RUN)
    _, _, found = loopdeck.pre_run_edges(settle_pre, settle_pre_deck, threshold, LONG_PRE_RUN)
    settle_reference = loopdeck.reference_edges(found, SETTLE_LAG, SETTLE_CYCLES)
    settle_shift = loopdeck.start_shift(found)
    settle = new_run(folder, "settle", SETTLE_PROBES)
    settle_stop = settle_reference[-1] + 0.5e-9
    settle.start(loopdeck.deck(header, behavioural_netlists, "nqc_top_phase", vdd, settle_preset, settle_reference,
                               settle_stop, settle.data_path, f"nilquadclock settling run {corner}",
                               probes=SETTLE_PROBES, max_step=SETTLE_STEP), settle_stop)
    if side_by_side:
        start_hold()

    time, waves = settle.finish()
    reference = edges.rising_edges(time, waves["ref"], threshold)
    feedback = edges.rising_edges(time, waves["fb"], threshold)
    settle_errors = edges.edge_errors(reference, feedback)
    wander, offset = edges.settled_figures(settle_errors, SETTLED_WINDOW)
    drift = loopdeck.drift(settle_errors, SETTLED_WINDOW)
    settle_start = loopdeck.first_pair_state(time, waves, reference, feedback)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"band_step_mhz = {step / 1e6:.2f}")
    print(f"settle_initial_error_ps = {abs(settle_errors[0]) * 1e12:.2f}")
    print(f"settle_cycles = {len(settle_errors)}")
    print(f"settle_wander_ps = {wander * 1e12:.3f}")
    print(f"settle_offset_ps = {offset * 1e12:.3f}")
    print(f"settle_drift_ps = {drift * 1e12:.3f}")
    print(f"model_static_error_ps = {loopdeck.static_error(parameters) * 1e12:.2f}")
    print(f"settle_vctrl_v = {settle_vctrl:.4f}")
    print(f"settle_vctrl_end_v = {waves['vctrl'][-1]:.4f}")
    print(f"settle_simulated_ns = {time[-1] * 1e9:.1f}")
    print(f"settle_time_points = {settle.points}")
    print(f"settle_cpu_s = {settle.cpu_seconds:.0f}")
    print(f"measure_cpu_s = {measure_cpu:.0f}")
    with open(os.path.join(folder, "errors.csv"), "w") as handle:
        handle.write("run,pair,error_s\n")
        for index, error in enumerate(settle_errors):
            handle.write(f"settle,{index},{error:.6e}\n")

    # model from the same parameters
    overrides = {**blocks.model_band_overrides(parameters), **settle_preset.model_start()}
    simulated = loopdeck.model_errors(parameters, overrides, settle_start, len(settle_errors), os.path.join(folder, "model"),
                                      reference, settle_shift)
    gap = loopdeck.model_gap(simulated, settle_errors, settle_start["error"])
    with open(os.path.join(folder, "errors.csv"), "a") as handle:
        for index, error in enumerate(simulated):
            handle.write(f"model,{index},{error:.6e}\n")
    print(f"settle_start_shift_ps = {settle_shift * 1e12:.2f}")
    print(f"model_initial_error_ps = {settle_start['error'] * 1e12:.2f}")
    print(f"retime_delay_ps = {parameters['retime_delay'] * 1e12:.1f}")
    print(f"model_error_pct = {gap:.2f}")

    if not side_by_side:
        hold_pre.start(hold_pre_deck(PRE_RUN), PRE_RUN)
        start_hold()
    if "started" not in transistor:
        raise transistor["failure"]
    time, waves = hold.finish()
    reference = edges.rising_edges(time, waves["ref"], threshold)
    feedback = edges.rising_edges(time, waves["fb"], threshold)
    if len(reference) != HOLD_CYCLES + 1:
        raise edges.MeasurementError(f"{len(reference)} reference edges in the transistor run")
    hold_errors = edges.edge_errors(reference, feedback)
    cycles = edges.cycle_count(loopdeck.tank_crossings(time, waves), reference[0], reference[-1])
    # the last pair has no room after it for the step's line
    corrected, gain, balance, steps = correction(hold_errors[:-1], time, waves["vctrl"], reference, parameters)
    print(f"hold_cycles_per_ref = {cycles / HOLD_CYCLES:.4f}")
    print(f"hold_vco_offset_mhz = {transistor['vco_offset'] / 1e6:.3f}")
    print(f"hold_first_error_ps = {hold_errors[0] * 1e12:.3f}")
    print(f"hold_last_error_ps = {hold_errors[-1] * 1e12:.3f}")
    for index, (error, jump) in enumerate(zip(hold_errors, steps)):
        print(f"hold pair {index}: error {error * 1e12:.2f} ps, vctrl step {jump * 1e3:.3f} mV")
    print(f"hold_preset_offset_ps = {-HOLD_LAG * 1e12:.1f}")
    print(f"hold_pump_gain_ua = {gain * 1e6:.1f}")
    print(f"hold_pump_current_ua = {(parameters['icp_up'] + parameters['icp_dn']) / 2 * 1e6:.1f}")
    print(f"hold_balance_error_ps = {balance * 1e12:.2f}")
    print(f"hold_correction = {corrected}")
    print("hold_correction is 1 where the vctrl step at each pair grows with the pair's error (more lag, more up "
          "charge), the slope times C2 lies within a factor of two of the measured pump current, and Kvco is "
          "positive, so that a lagging feedback edge speeds the VCO")
    print(f"hold_simulated_ns = {time[-1] * 1e9:.1f}")
    print(f"hold_time_points = {hold.points}")
    print(f"hold_cpu_s = {hold.cpu_seconds:.0f}")
    print(f"pre_run_cpu_s = {settle_pre.cpu_seconds + hold_pre.cpu_seconds:.0f}")
    for name, run in (("settle_pre", settle_pre), ("hold_pre", hold_pre)):
        print(f"{name}_simulated_ns = {run.stop * 1e9:.1f}")
        print(f"{name}_time_points = {run.points}")
    with open(os.path.join(folder, "errors.csv"), "a") as handle:
        for index, error in enumerate(hold_errors):
            handle.write(f"hold,{index},{error:.6e}\n")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {total.ru_utime + total.ru_stime + own.ru_utime + own.ru_stime:.0f}")

if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
