#!/usr/bin/env python3
"""Acquire on the whole transistor top: hold and fb_rst fall together on a
reference edge, as the logic's retimed outputs, with vctrl at hold's preset.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import acquire, edges, loopdeck  # noqa: E402

# name: band, fb_rst's fall after hold's. Band 8 is where the lock bench starts at
# tt, and band 9 sits one band step low. In band8_late fb_rst falls 7.5 ns after
# hold, so fb first rises one reference period after hold, as a reset state that
# counted 16 input cycles would make it.
CASES = {"band8": (8, 0.0), "band9": (9, 0.0), "band8_late": (8, 7.5e-9)}
DEFAULT_CASES = ("band8", "band9", "band8_late")

TARGET = 4.0e9
REF_FIRST = 2e-9
# released on the second reference edge, which leaves 8 ns for the oscillators to start
RELEASE_EDGE = 1
# clock to output of the logic's retiming flop
RETIME = 300e-12
CYCLES_AFTER = 4

# vctrl ripples at twice the vco frequency, so its mean is taken over one ripple period
RIPPLE = 1 / (2 * TARGET)
LEVEL_STEP = 10e-12

PROBES = loopdeck.PROBES + (("hold", "v(hold)"), ("fb_rst", "v(fb_rst)"), ("up", "v(xtop.up)"),
                            ("dn", "v(xtop.dn)"), ("ck_i", "v(ck_i)"), ("nz", "v(xtop.xfilter.nz)"),
                            ("tank_p", "v(xtop.tank_p)"), ("tank_n", "v(xtop.tank_n)"))


def reference_mid(edge):
    return REF_FIRST + edge * loopdeck.REF_PERIOD + loopdeck.REF_EDGE / 2


def run_case(name, band, reset_delay, header, netlists, vdd, folder, corner):
    supply = float(vdd)
    threshold = supply / 2
    release = reference_mid(RELEASE_EDGE) + RETIME
    # room after the last reference edge for an fb edge that lags it by up to 2 ns
    stop = reference_mid(RELEASE_EDGE + CYCLES_AFTER) + 2e-9
    preset = loopdeck.Preset(band=band, vctrl=supply / 2, initial=loopdeck.start_kick(supply))
    drives = {"hold": loopdeck.falling_points(release, supply),
              "fb_rst": loopdeck.falling_points(release + reset_delay, supply)}
    run = loopdeck.Run(os.path.join(folder, name), name, PROBES)
    time, waves = run.simulate(
        loopdeck.deck(header, netlists, "nqc_top", vdd, preset, REF_FIRST, stop, run.data_path,
                      f"nilquadclock acquire {name} {corner}", probes=PROBES,
                      drives=drives),
        stop,
    )

    hold = acquire.release_moment(time, waves["hold"], threshold)
    reset = acquire.release_moment(time, waves["fb_rst"], threshold)
    clock = [edge for edge in edges.rising_edges(time, waves["ck_i"], threshold) if hold - 3e-9 < edge < hold]
    clock_rate = edges.train_frequency(clock, "ck_i edges before release")
    if abs(clock_rate / (TARGET / 2) - 1) > 0.05:
        raise edges.MeasurementError(f"{name}: ck_i runs at {clock_rate / 1e9:.3f} GHz at release")
    tank = [edge for edge in loopdeck.tank_crossings(time, waves) if hold - 4e-9 < edge < hold]
    vco_offset = edges.train_frequency(tank, "tank crossings before release") - TARGET

    up_width, dn_width, pending = acquire.first_pulse(time, waves["up"], waves["dn"], threshold, hold)
    before, largest, lowest, highest = acquire.excursion(time, waves["vctrl"], hold, time[-1] - RIPPLE,
                                                         RIPPLE, LEVEL_STEP)
    feedback = edges.rising_edges(time, waves["fb"], threshold)
    first_fb = acquire.first_edge_after(feedback, reset, "fb")
    if any(reset - 7e-9 < edge < reset for edge in feedback):
        raise edges.MeasurementError(f"{name}: fb rose while fb_rst was high")
    reference = [edge for edge in edges.rising_edges(time, waves["ref"], threshold) if edge > hold - 1e-9]
    errors = edges.edge_errors(reference, [edge for edge in feedback if edge > reset])

    print(f"{name}_band = {band}")
    print(f"{name}_vco_offset_mhz = {vco_offset / 1e6:.2f}")
    print(f"{name}_up_at_release = {1 if pending else 0}")
    print(f"{name}_first_fb_after_release_ns = {(first_fb - reset) * 1e9:.3f}")
    print(f"{name}_first_up_ps = {up_width * 1e12:.1f}")
    print(f"{name}_first_dn_ps = {dn_width * 1e12:.1f}")
    print(f"{name}_vctrl_release_v = {before:.4f}")
    print(f"{name}_vctrl_excursion_v = {largest:.4f}")
    print(f"{name}_vctrl_low_v = {lowest:.4f}")
    print(f"{name}_vctrl_high_v = {highest:.4f}")
    print(f"{name}_vctrl_end_v = {waves['vctrl'][-1]:.4f}")
    for index, error in enumerate(errors):
        print(f"{name} reference edge {index} after release: fb error {error * 1e12:.1f} ps")
    print(f"{name}_simulated_ns = {time[-1] * 1e9:.1f}")
    print(f"{name}_time_points = {run.points}")
    print(f"{name}_cpu_s = {run.cpu_seconds:.0f}")
    return run.cpu_seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cases", nargs="+", choices=sorted(CASES), default=list(DEFAULT_CASES))
    arguments = parser.parse_args()

    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = os.environ["SIGNOFF_VDD"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    netlists = [netlist, os.path.join(ROOT, "spice", "nqc_top.spice")]

    cpu = 0.0
    for name in arguments.cases:
        band, reset_delay = CASES[name]
        cpu += run_case(name, band, reset_delay, header, netlists, vdd, folder, corner)
    print(f"devices = {loopdeck.count_devices(netlists)}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, KeyError) as error:
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
