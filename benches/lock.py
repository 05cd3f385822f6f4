#!/usr/bin/env python3
"""Closed loop at one corner: the whole transistor loop, or the loop with the
behavioural oscillator and dividers (--oscillator behavioural).

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import edges, loopdeck  # noqa: E402

CYCLES = 40
SETTLED_WINDOW = 8
# ref edge placed this far ahead of the first feedback edge
INITIAL_LEAD = 80e-12
PRE_RUN = 10e-9



def preset(vdd):
    """Lock point and start-up state at the typical corner, from the block
    benches. The pfd's dynamic nodes float while armed, so they start high."""
    return loopdeck.Preset(
        band=8,
        fine_i=32,
        fine_q=32,
        vctrl=0.9,
        initial={
            "v(xtop.tank_p)": 1.0,
            "v(xtop.tank_n)": 0.8,
            "v(xtop.i_p)": vdd + 0.005,
            "v(xtop.i_n)": vdd - 0.005,
            "v(xtop.q_p)": vdd + 0.005,
            "v(xtop.q_n)": vdd - 0.005,
            "v(xtop.xpfd.up_dyn)": vdd,
            "v(xtop.xpfd.dn_dyn)": vdd,
        },
    )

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

    # first feedback edge with the reference held low
    pre = loopdeck.Run(folder, "pre_run")
    time, waves = pre.simulate(
        loopdeck.deck(header, netlists, top, vdd, preset(float(vdd)), 1.0, PRE_RUN, pre.data_path,
                      f"nilquadclock loop start {corner}"),
        PRE_RUN,
    )
    threshold = float(vdd) / 2
    first = edges.rising_edges(time, waves["fb"], threshold)
    if not first:
        raise edges.MeasurementError("no feedback edge in the pre-run")

    # reference edge ahead of it, then the loop's run
    ref_first = first[0] - INITIAL_LEAD - loopdeck.REF_EDGE / 2
    if ref_first <= 0:
        raise edges.MeasurementError(f"first feedback edge at {first[0]:.3e} s leaves no room for the reference")
    stop = ref_first + CYCLES * loopdeck.REF_PERIOD + 1e-9
    run = loopdeck.Run(folder, "loop")
    time, waves = run.simulate(
        loopdeck.deck(header, netlists, top, vdd, preset(float(vdd)), ref_first, stop, run.data_path,
                      f"nilquadclock loop {corner}"),
        stop,
    )
    reference = edges.rising_edges(time, waves["ref"], threshold)
    feedback = edges.rising_edges(time, waves["fb"], threshold)
    errors = edges.edge_errors(reference, feedback)
    wander, offset = edges.settled_figures(errors, SETTLED_WINDOW)
    start, stop_window = reference[-SETTLED_WINDOW - 1], reference[-1]
    current = edges.mean_between(time, waves["idd"], start, stop_window)
    power = -current * float(vdd)

    devices = loopdeck.count_devices(netlists, top)
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"ref_cycles = {len(errors)}")
    print(f"phase_wander_ps = {wander * 1e12:.3f}")
    print(f"phase_offset_ps = {offset * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vctrl_end_v = {waves['vctrl'][-1]:.4f}")
    print(f"simulated_ns = {time[-1] * 1e9:.1f}")
    print(f"time_points = {run.points}")
    print(f"devices = {devices}")
    print(f"cpu_s = {pre.cpu_seconds + run.cpu_seconds:.0f}")
    with open(os.path.join(folder, "errors.csv"), "w") as handle:
        handle.write("ref_edge_s,error_s\n")
        for edge, error in zip(reference, errors):
            handle.write(f"{edge:.6e},{error:.6e}\n")


if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, KeyError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
