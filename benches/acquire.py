#!/usr/bin/env python3
"""Acquire on the whole transistor top at one corner, from the release of
hold and fb_rst by the logic's registers through the top's retimer.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import acquire, blocks, edges, loopdeck  # noqa: E402

TARGET = 4.0e9
CK_PERIOD = 2 / TARGET
REF_FIRST = 2e-9
CYCLES_AFTER = 4

# hold and fb_rst come from the kit's flop with an asynchronous set, one for each, clocked
# by the top's clk as nqc_control's registers are. Both are set for the first ns and take
# a low input 1 ns after the first ref edge, so they fall on the next rising edge of clk.
REGISTER = "sky130_fd_sc_hd__dfstp_4"
REGISTER_CELLS = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
SET_RELEASE = 1e-9
DATA_FALL = 1e-9
# wire estimate from the logic to the top's pins
REGISTER_WIRE = "10f"

# ref prescaler's state with ref low that makes clk rise on ref's first falling edge, so
# the registers release about 5 ns after the first ref edge and the retimer on the second
PRESCALER_START = {"a1": 0, "b1": 1, "q1": 0, "a2": 0, "b2": 1, "q2": 1}
RELEASE_EDGE = 1

# ref moved against the free-running oscillators in four steps over one ck_i cycle, then
# twice three phases inside the step where the count's first edge jumps a ck_i cycle later,
# which brings the latest and earliest count edges found within 8 ps of that jump
SWEEP = 4
REFINE = 2
REFINE_POINTS = 3

# vctrl ripples at twice the vco frequency, so its mean is taken over one ripple period
RIPPLE = 1 / (2 * TARGET)
LEVEL_STEP = 10e-12

PROBES = loopdeck.PROBES + (
    ("hold", "v(hold)"), ("fb_rst", "v(fb_rst)"), ("hold_retimed", "v(xtop.hold_retimed)"),
    ("fb_rst_retimed", "v(xtop.fb_rst_retimed)"), ("clk", "v(clk)"), ("up", "v(xtop.up)"),
    ("dn", "v(xtop.dn)"), ("ck_i", "v(ck_i)"), ("nz", "v(xtop.xfilter.nz)"), ("tank_p", "v(xtop.tank_p)"),
    ("tank_n", "v(xtop.tank_n)"), ("vc_low", "v(vc_low)"), ("vc_high", "v(vc_high)"),
)


def register_cells():
    path = os.path.join(os.environ.get("PDK_ROOT", ""), *REGISTER_CELLS)
    if not os.path.isfile(path):
        raise edges.MeasurementError(f"the kit's cells are not at {path}")
    return path


def registers(supply, data_fall):
    """Deck lines of the logic's two registers."""
    half = loopdeck.LOGIC_EDGE / 2
    return [
        f".include {register_cells()}",
        f"Vset set_source 0 pwl(0 0 {SET_RELEASE - half:.6e} 0 {SET_RELEASE + half:.6e} {supply:g})",
        f"Rset set_source set_b {loopdeck.LOGIC_RESISTANCE}",
        f"Vdata data_source 0 pwl({loopdeck.falling_points(data_fall, supply)})",
        f"Rdata data_source data {loopdeck.LOGIC_RESISTANCE}",
        f"Xhold_register clk data set_b 0 0 vdd vdd hold {REGISTER}",
        f"Xfb_rst_register clk data set_b 0 0 vdd vdd fb_rst {REGISTER}",
        f"Cwire_hold hold 0 {REGISTER_WIRE}",
        f"Cwire_fb_rst fb_rst 0 {REGISTER_WIRE}",
    ]


def start_state(supply):
    initial = loopdeck.start_kick(supply)
    for node, level in PRESCALER_START.items():
        initial[f"v(xtop.xprescaler_ref.{node})"] = supply * level
    return initial


def edge_before(found, moment, what):
    earlier = [edge for edge in found if edge < moment]
    if not earlier:
        raise edges.MeasurementError(f"no {what} edge before {moment:.4e} s")
    return earlier[-1]


def run_case(name, shift, band, header, netlists, vdd, folder, corner):
    """One release with ref moved `shift` later against the oscillators."""
    supply = float(vdd)
    threshold = supply / 2
    ref_first = REF_FIRST + shift
    # room after the last reference edge for an fb edge that lags it by up to 2 ns
    stop = ref_first + (RELEASE_EDGE + CYCLES_AFTER) * loopdeck.REF_PERIOD + loopdeck.REF_EDGE / 2 + 2e-9
    preset = loopdeck.Preset(band=band, vctrl=supply / 2, initial=start_state(supply), hold=1, fb_rst=1, wide=0)
    run = loopdeck.Run(os.path.join(folder, name), name, PROBES)
    time, waves = run.simulate(
        loopdeck.deck(header, netlists, "nqc_top", vdd, preset, ref_first, stop, run.data_path,
                      f"nilquadclock acquire {name} {corner}", probes=PROBES, driven=("hold", "fb_rst"),
                      circuit=registers(supply, ref_first + DATA_FALL)),
        stop,
    )

    # the registers on clk, then the retimer on ref
    reference_all = edges.rising_edges(time, waves["ref"], threshold)
    logic = acquire.release_moment(time, waves["hold"], threshold)
    logic_reset = acquire.release_moment(time, waves["fb_rst"], threshold)
    clock = edge_before(edges.rising_edges(time, waves["clk"], threshold), min(logic, logic_reset), "clk")
    hold = acquire.release_moment(time, waves["hold_retimed"], threshold)
    reset = acquire.release_moment(time, waves["fb_rst_retimed"], threshold)
    release_ref = edge_before(reference_all, min(hold, reset), "ref")
    if release_ref < max(logic, logic_reset):
        raise edges.MeasurementError(f"{name}: the retimer released before the registers did")
    if abs(release_ref - reference_all[RELEASE_EDGE]) > 1e-12:
        raise edges.MeasurementError(f"{name}: the retimer released on another ref edge than {RELEASE_EDGE}")

    ck_i = edges.rising_edges(time, waves["ck_i"], threshold)
    clock_rate = edges.train_frequency([edge for edge in ck_i if hold - 3e-9 < edge < hold], "ck_i before release")
    if abs(clock_rate / (TARGET / 2) - 1) > 0.05:
        raise edges.MeasurementError(f"{name}: ck_i runs at {clock_rate / 1e9:.3f} GHz at release")
    tank = [edge for edge in loopdeck.tank_crossings(time, waves) if hold - 4e-9 < edge < hold]
    vco_offset = edges.train_frequency(tank, "tank crossings before release") - TARGET
    # ck_i's phase at release, the time since its last rising edge
    ck_phase = reset - edge_before(ck_i, reset, "ck_i")

    up_width, dn_width, pending = acquire.first_pulse(time, waves["up"], waves["dn"], threshold, hold)
    before, largest, lowest, highest = acquire.excursion(time, waves["vctrl"], hold, time[-1] - RIPPLE,
                                                         RIPPLE, LEVEL_STEP)
    feedback = edges.rising_edges(time, waves["fb"], threshold)
    first_fb = acquire.first_edge_after(feedback, reset, "fb")
    if any(reset - 7e-9 < edge < reset for edge in feedback):
        raise edges.MeasurementError(f"{name}: fb rose while fb_rst was high")
    reference = [edge for edge in reference_all if edge >= release_ref]
    errors = edges.edge_errors(reference, [edge for edge in feedback if edge > reset])
    if len(errors) < CYCLES_AFTER + 1:
        raise edges.MeasurementError(f"{name}: {len(errors)} reference edges after release")
    after = [index for index, moment in enumerate(time) if moment > hold]
    flagged = [pin for pin in ("vc_low", "vc_high") if max(waves[pin][index] for index in after) > threshold]

    lines = []
    lines.append(f"{name}_ref_shift_ps = {shift * 1e12:.1f}")
    lines.append(f"{name}_clk_after_ref_ns = {(clock - edge_before(reference_all, clock, 'ref')) * 1e9:.3f}")
    lines.append(f"{name}_register_hold_ps = {(logic - clock) * 1e12:.1f}")
    lines.append(f"{name}_register_fb_rst_ps = {(logic_reset - clock) * 1e12:.1f}")
    lines.append(f"{name}_logic_to_ref_ns = {(release_ref - max(logic, logic_reset)) * 1e9:.3f}")
    lines.append(f"{name}_retimer_hold_ps = {(hold - release_ref) * 1e12:.1f}")
    lines.append(f"{name}_retimer_fb_rst_ps = {(reset - release_ref) * 1e12:.1f}")
    lines.append(f"{name}_ck_i_phase_ps = {ck_phase * 1e12:.1f}")
    lines.append(f"{name}_vco_offset_mhz = {vco_offset / 1e6:.2f}")
    lines.append(f"{name}_up_at_release = {1 if pending else 0}")
    lines.append(f"{name}_first_fb_after_release_ns = {(first_fb - reset) * 1e9:.3f}")
    lines.append(f"{name}_count_edge_after_release_ns = {(errors[1] + reference[1] - reset) * 1e9:.3f}")
    lines.append(f"{name}_first_up_ps = {up_width * 1e12:.1f}")
    lines.append(f"{name}_first_dn_ps = {dn_width * 1e12:.1f}")
    lines.append(f"{name}_vctrl_release_v = {before:.4f}")
    lines.append(f"{name}_vctrl_excursion_v = {largest:.4f}")
    lines.append(f"{name}_vctrl_low_v = {lowest:.4f}")
    lines.append(f"{name}_vctrl_high_v = {highest:.4f}")
    lines.append(f"{name}_vctrl_end_v = {waves['vctrl'][-1]:.4f}")
    lines.append(f"{name}_window_flags = {len(flagged)}")
    for index, error in enumerate(errors):
        lines.append(f"{name} reference edge {index} after release: fb error {error * 1e12:.1f} ps")
    lines.append(f"{name}_simulated_ns = {time[-1] * 1e9:.1f}")
    lines.append(f"{name}_time_points = {run.points}")
    lines.append(f"{name}_cpu_s = {run.cpu_seconds:.0f}")
    sys.stdout.write("".join(line + "\n" for line in lines))
    sys.stdout.flush()
    return {"shift": shift, "count_error": errors[1], "lowest": lowest, "highest": highest,
            "flags": len(flagged), "cpu": run.cpu_seconds}


def refine_points(results, count):
    """`count` shifts that split the bracket below the latest count edge
    found. Between jumps the count's first edge moves earlier against ref as
    ref moves later, so the latest edge lies just after a jump, between the
    shift that gave it and the next earlier shift tried."""
    if not results:
        raise edges.MeasurementError("no release phase to refine")
    ordered = sorted(results, key=lambda result: result["shift"])
    worst = max(range(len(ordered)), key=lambda index: ordered[index]["count_error"])
    high = ordered[worst]["shift"]
    low = ordered[worst - 1]["shift"] if worst > 0 else ordered[-1]["shift"] - CK_PERIOD
    if not low < high:
        raise edges.MeasurementError("no bracket below the latest count edge")
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = os.environ["SIGNOFF_VDD"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    netlists = [netlist, os.path.join(ROOT, "spice", "nqc_top.spice")]
    register_cells()

    # band, lock point, window and the retimer's delay at this corner
    parameters = blocks.measure(header, netlist, os.path.join(folder, "blocks"), vdd, corner)
    measured = resource.getrusage(resource.RUSAGE_CHILDREN)
    band = int(parameters["lock_band"])
    low_set, high_set = parameters["vc_low_set"], parameters["vc_high_set"]
    print(f"band = {band}")
    print(f"lock_vctrl_v = {parameters['lock_vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {parameters['kvco'] / 1e6:.2f}")
    print(f"vc_low_set_v = {low_set:.4f}")
    print(f"vc_high_set_v = {high_set:.4f}")
    print(f"retime_delay_ps = {parameters['retime_delay'] * 1e12:.1f}")
    print(f"fb_delay_ps = {parameters['fb_delay'] * 1e12:.1f}")
    print(f"measure_cpu_s = {measured.ru_utime + measured.ru_stime:.0f}")

    # phases of the release against ck_i, as many runs at once as NQC_SPICE_SLOTS allows
    slots = max(1, int(os.environ.get("NQC_SPICE_SLOTS", "2")))
    results = []

    def run_all(shifts):
        names = [f"phase_{'m' if shift < 0 else ''}{abs(round(shift * 1e12))}" for shift in shifts]
        with ThreadPoolExecutor(max_workers=slots) as pool:
            found = list(pool.map(lambda pair: run_case(pair[0], pair[1], band, header, netlists, vdd, folder,
                                                        corner), zip(names, shifts)))
        results.extend(found)

    run_all([index * CK_PERIOD / SWEEP for index in range(SWEEP)])
    for _ in range(REFINE):
        run_all(refine_points(results, REFINE_POINTS))

    worst = max(results, key=lambda result: result["count_error"])
    lowest = min(result["lowest"] for result in results)
    highest = max(result["highest"] for result in results)
    inside = lowest > low_set and highest < high_set and not any(result["flags"] for result in results)
    print(f"phases = {len(results)}")
    print(f"worst_phase_shift_ps = {worst['shift'] * 1e12:.1f}")
    print(f"worst_count_error_ps = {worst['count_error'] * 1e12:.1f}")
    print(f"worst_phase_vctrl_high_v = {worst['highest']:.4f}")
    print(f"vctrl_lowest_v = {lowest:.4f}")
    print(f"vctrl_highest_v = {highest:.4f}")
    print(f"vctrl_inside_window = {1 if inside else 0}")
    print(f"devices = {loopdeck.count_devices(netlists)}")
    print(f"phase_runs_cpu_s = {sum(result['cpu'] for result in results):.0f}")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {total.ru_utime + total.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, KeyError) as error:
        print(f"acquire bench failed: {error}", file=sys.stderr)
        sys.exit(1)
