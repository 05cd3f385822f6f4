#!/usr/bin/env python3
"""Loop model at one corner, fitted from the blocks measured there.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import glob
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import nqc_loop  # noqa: E402
import nqc_noise  # noqa: E402
from nqc import blocks, edges  # noqa: E402

PARAMETER_FILE = "model_params.txt"
LOCK_TIME_TOP = "nqc_lock_time_tb"


def timed(command, folder, log_name):
    """Run a command in folder, its output to a log; returns the output and CPU seconds."""
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    with open(log_path) as handle:
        text = handle.read()
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise edges.MeasurementError(f"{command[0]} exited with {code}, see {log_path}")
    return text, usage.ru_utime + usage.ru_stime


def lock_time(folder, plusargs):
    """nqc_lock_time_tb in Icarus with the fitted parameters."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise edges.MeasurementError(f"missing tool: {tool}")
    sources = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    sources += sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    sources.append(os.path.join(ROOT, "benches", "logic", f"{LOCK_TIME_TOP}.sv"))
    missing = [path for path in sources if not os.path.exists(path)]
    if missing or len(sources) < 3:
        raise edges.MeasurementError(f"lock-time sources missing: {', '.join(missing) or 'model or rtl'}")
    image = os.path.join(folder, "lock_time.vvp")
    _, compile_cpu = timed(["iverilog", "-g2012", "-o", image, "-s", LOCK_TIME_TOP] + sources,
                           folder, "lock_time_compile.log")
    try:
        text, run_cpu = timed(["vvp", "-n", image] + plusargs, folder, "lock_time.log")
    except edges.MeasurementError:
        with open(os.path.join(folder, "lock_time.log")) as handle:
            miss = blocks.lock_time_miss(handle.read())
        if miss is None:
            raise
        raise blocks.NotLocked(miss)
    return blocks.parse_lock_time(text), compile_cpu + run_cpu


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    vdd = os.environ["SIGNOFF_VDD"]
    corner = os.environ.get("SIGNOFF_CORNER", "")

    runs = []
    parameters = blocks.measure(header, netlist, folder, vdd, corner, runs, staircase=True)
    path = os.path.join(folder, PARAMETER_FILE)
    text = blocks.format_plusargs(parameters)
    with open(path, "w") as handle:
        handle.write(text)
    sys.stdout.write(text)

    # random-jitter estimate, at tt only
    noise = None
    if corner == "tt":
        slots = int(os.environ.get("NQC_SPICE_SLOTS", "2"))
        noise = nqc_noise.measure(header, netlist, folder, parameters, runs, slots)

    # run record
    with open(os.path.join(folder, "model_runs.csv"), "w") as handle:
        handle.write("run,cpu_s,simulated_ns,time_points\n")
        for run in runs:
            points = "" if run.points is None else run.points
            handle.write(f"{run.name},{run.cpu_seconds:.1f},{run.stop * 1e9:.1f},{points}\n")
            print(f"run {run.name}: {run.cpu_seconds:.1f} s CPU, {run.stop * 1e9:.0f} ns, {points} time points")

    print(f"lock_band = {parameters['lock_band']}")
    print(f"lock_vctrl_v = {parameters['lock_vctrl']:.4f}")
    print(f"icp_ua = {0.5 * (parameters['icp_up'] + parameters['icp_dn']) * 1e6:.2f}")
    print(f"r_filter_kohm = {parameters['r_filter'] / 1e3:.3f}")
    print(f"c1_pf = {parameters['c1'] * 1e12:.3f}")
    print(f"c2_pf = {parameters['c2'] * 1e12:.3f}")
    print(f"vctrl_shunt_us = {parameters['vctrl_shunt'] * 1e6:.4f}")
    print(f"kvco_mhz_per_v = {parameters['kvco'] / 1e6:.2f}")
    print(f"band_step_mhz = {parameters['vco_band_step'] / 1e6:.2f}")
    for name, side in (("low", "vco_tune_low"), ("high", "vco_tune_high")):
        print(f"vco_saturation_{name}_v = {parameters['vco_v0'] + parameters[side] / parameters['kvco']:.4f}")
    print(f"pfd_reset_ps = {parameters['pfd_reset'] * 1e12:.1f}")
    print(f"pump_offset_charge_fc = {parameters['pump_offset_charge'] * 1e15:.3f}")
    # the static error that cancels it, feedback lagging where positive
    print(f"static_error_ps = {-parameters['pump_offset_charge'] / parameters['icp_up'] * 1e12:.2f}")
    print(f"det_gain_mv_per_deg = {parameters['det_gain'] * 1e3:.2f}")
    print(f"det_null_deg = {parameters['det_null_deg']:.3f}")
    print(f"iq_spacing_deg = {parameters['iq_spacing']:.2f}")
    print(f"det_tau_ns = {parameters['det_tau'] * 1e9:.2f}")
    print(f"div_free_ghz = {parameters['div_f_free'] / 1e9:.4f}")
    print(f"div_lock_low_mhz = {parameters['div_lock_low'] / 1e6:.1f}")
    print(f"div_lock_high_mhz = {parameters['div_lock_high'] / 1e6:.1f}")
    print(f"div_adler_range_mhz = {parameters['div_adler_range'] / 1e6:.1f}")
    print(f"fb_delay_ps = {parameters['fb_delay'] * 1e12:.1f}")
    print(f"retime_delay_ps = {parameters['retime_delay'] * 1e12:.1f}")

    # the logic bench must cover this corner. A fit outside its range fails the row on
    # fits_outside_ranges, while the loop figures still print, so that a circuit fault
    # that moves a fit out of range still shows on its own row.
    outside = blocks.ranges_outside(blocks.coverage(parameters), blocks.read_ranges())
    for line in outside:
        print(f"fit outside the logic bench's ranges: {line}")
    print(f"fits_outside_ranges = {len(outside)}")

    # loop figures from the same parameters
    loop = nqc_loop.Loop.from_mapping(parameters)
    print(f"bandwidth_mhz = {loop.unity_gain_frequency() / 1e6:.4f}")
    print(f"phase_margin_deg = {loop.phase_margin_deg():.3f}")
    if noise is not None:
        print("random jitter below is an estimate from .noise and the vco's impulse sensitivity function")
        for name, value in noise.items():
            print(f"{name} = {value:.4g}")

    # a calibration that does not lock leaves lock_time without a value, so its row fails,
    # while the loop figures above still stand
    try:
        lock_us, logic_cpu = lock_time(folder, text.split())
        print(f"lock_time_us = {lock_us:.3f}")
        print(f"logic_cpu_s = {logic_cpu:.1f}")
    except blocks.NotLocked as miss:
        print(f"lock time: the calibration did not lock ({miss})")
        logic_cpu = 0.0
    print(f"cpu_s = {sum(run.cpu_seconds for run in runs) + logic_cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, nqc_loop.LoopError, nqc_noise.NoiseError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
