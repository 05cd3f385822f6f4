#!/usr/bin/env python3
"""Closed loop at one corner: the whole transistor loop, or the loop with the
behavioural oscillator and dividers (--oscillator behavioural).

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import argparse
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import blocks, edges, loopdeck  # noqa: E402

CYCLES = 40
SETTLED_WINDOW = 8
# the first three ref edges lead the pre-run's feedback edges by INITIAL_LEAD,
# because the first feedback edge comes late while the oscillators start and
# a reference on the steady train would see that shift as phase error
INITIAL_LEAD = 70e-12
# four feedback edges at tt, where the first comes about 7 ns in, and a pre-run
# whose edges are not yet a steady train runs again for LONG_PRE_RUN
PRE_RUN = 34e-9
LONG_PRE_RUN = 42e-9


def preset(vdd, band, vctrl, behavioural=False):
    return loopdeck.Preset(band=band, fine_i=32, fine_q=32, vctrl=vctrl,
                           initial=loopdeck.start_kick(vdd, behavioural))


# stand-in for the vco and dividers at the typical corner, locking at v0 on band 8
BEHAVIOURAL = {"f0": "4e9", "kv": "80e6", "v0": "0.9", "fstep": "38e6", "band_ref": "8"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--oscillator", choices=["transistor", "behavioural"], default="transistor")
    arguments = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = os.environ["SIGNOFF_VDD"]
    corner = os.environ.get("SIGNOFF_CORNER", "")

    top_source = os.path.join(ROOT, "spice", "nqc_top.spice")
    netlists = [netlist]
    if arguments.oscillator == "transistor":
        netlists.append(top_source)
        top = "nqc_top"
    else:
        netlists.append(os.path.join(ROOT, "model", "nqc_oscillator_bhv.spice"))
        top_path = os.path.join(folder, "nqc_top_bhv.spice")
        with open(top_source) as handle:
            text = loopdeck.behavioural_top(handle.read(), BEHAVIOURAL)
        with open(top_path, "w") as handle:
            handle.write(text)
        netlists.append(top_path)
        top = "nqc_top_bhv"

    behavioural = arguments.oscillator == "behavioural"
    threshold = float(vdd) / 2
    held_low = 1.0

    # band, lock point and Kvco from the corner's block measurements, which the
    # model bench makes on the vco with the divider pair and buffers on its tank
    parameters = None
    measure_cpu = 0.0
    if behavioural:
        band = int(BEHAVIOURAL["band_ref"])
        kvco = float(BEHAVIOURAL["kv"])
        vctrl_lock = float(BEHAVIOURAL["v0"]) + (4e9 - float(BEHAVIOURAL["f0"])) / kvco
    else:
        parameters = blocks.measure(header, netlist, os.path.join(folder, "blocks"), vdd, corner)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        measure_cpu = used.ru_utime + used.ru_stime
        band, vctrl_lock, kvco = blocks.lock_figures(parameters)
    start = preset(float(vdd), band, vctrl_lock, behavioural)

    # feedback edges at the lock point with the reference held low
    pre = loopdeck.Run(folder, "pre_run")

    def pre_deck(stop):
        return loopdeck.deck(header, netlists, top, vdd, start, held_low, stop, pre.data_path,
                             f"nilquadclock loop start {corner}", force_vctrl=vctrl_lock)

    pre.start(pre_deck(PRE_RUN), PRE_RUN)
    time, waves, first = loopdeck.pre_run_edges(pre, pre_deck, threshold, LONG_PRE_RUN)
    start_shift = loopdeck.start_shift(first)
    # the whole top at the preset vctrl, against 4.0 GHz
    vco_offset = 32 / loopdeck.train_period(first) - 32 / loopdeck.REF_PERIOD
    pre_run_length = time[-1]

    # reference ahead of the pre-run's edges, then the loop's run, which ends
    # once the last pair's feedback edge has passed
    ref_edges = loopdeck.reference_edges(first, -INITIAL_LEAD, CYCLES + 1)
    stop = ref_edges[-1] + 0.5e-9
    probes = loopdeck.PROBES + (("nz", "v(xtop.xfilter.nz)"),)
    run = loopdeck.Run(folder, "loop", probes)
    time, waves = run.simulate(
        loopdeck.deck(header, netlists, top, vdd, start, ref_edges, stop, run.data_path,
                      f"nilquadclock loop {corner}", probes=probes),
        stop,
    )
    reference = edges.rising_edges(time, waves["ref"], threshold)
    feedback = edges.rising_edges(time, waves["fb"], threshold)
    errors = edges.edge_errors(reference, feedback)
    wander, offset = edges.settled_figures(errors, SETTLED_WINDOW)
    drift = loopdeck.drift(errors, SETTLED_WINDOW)
    window_start, window_stop = reference[-SETTLED_WINDOW - 1], reference[-1]
    current = edges.mean_between(time, waves["idd"], window_start, window_stop)
    power = -current * float(vdd)

    devices = loopdeck.count_devices(netlists, top)
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"start_shift_ps = {start_shift * 1e12:.2f}")
    print(f"ref_cycles = {len(errors)}")
    print(f"phase_wander_ps = {wander * 1e12:.3f}")
    print(f"phase_offset_ps = {offset * 1e12:.3f}")
    print(f"phase_drift_ps = {drift * 1e12:.3f}")
    if parameters is not None:
        print(f"model_static_error_ps = {loopdeck.static_error(parameters) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"vctrl_end_v = {waves['vctrl'][-1]:.4f}")
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vco_offset_mhz = {vco_offset / 1e6:.3f}")
    print(f"simulated_ns = {time[-1] * 1e9:.1f}")
    print(f"time_points = {run.points}")
    print(f"devices = {devices}")
    print(f"pre_run_ns = {pre_run_length * 1e9:.1f}")
    print(f"pre_run_points = {pre.points}")
    print(f"pre_run_cpu_s = {pre.cpu_seconds:.0f}")
    print(f"loop_run_cpu_s = {run.cpu_seconds:.0f}")
    cpu = pre.cpu_seconds + run.cpu_seconds
    print(f"cpu_s = {cpu:.0f}")
    with open(os.path.join(folder, "errors.csv"), "w") as handle:
        handle.write("ref_edge_s,error_s\n")
        for edge, error in zip(reference, errors):
            handle.write(f"{edge:.6e},{error:.6e}\n")

    if behavioural:
        return

    # loop model from the corner's block measurements, its reference on this run's edges.
    # The whole top runs a little off 4.0 GHz at the lock point of the vco deck, so the
    # model's vco runs at the pre-run's frequency there, and both pull in from it.
    print(f"measure_cpu_s = {measure_cpu:.0f}")
    overrides = {**blocks.model_band_overrides(parameters), **start.model_start()}
    overrides["vco_f_band8"] += vco_offset
    begin = loopdeck.first_pair_state(time, waves, reference, feedback)
    simulated = loopdeck.model_errors(parameters, overrides, begin, len(errors), os.path.join(folder, "model"),
                                      reference, start_shift)
    print(f"model_initial_error_ps = {begin['error'] * 1e12:.2f}")
    print(f"retime_delay_ps = {parameters['retime_delay'] * 1e12:.1f}")
    print(f"model_error_pct = {loopdeck.model_gap(simulated, errors, begin['error']):.2f}")
    with open(os.path.join(folder, "model_errors.csv"), "w") as handle:
        handle.write("pair,error_s\n")
        for index, error in enumerate(simulated):
            handle.write(f"{index},{error:.6e}\n")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {total.ru_utime + total.ru_stime + own.ru_utime + own.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, KeyError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
