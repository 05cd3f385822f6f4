#!/usr/bin/env python3
"""Reference spur at one corner, from vctrl's ripple with the PFD, pump,
filter, feedback divider and VCO on transistors.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import itertools
import math
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import blocks, edges, loopdeck, spur  # noqa: E402

F_REF = 125e6
PERIOD = 1 / F_REF
TARGET = 32 * F_REF
BAND = blocks.BAND_CENTRE

# band choice at mid-supply, as the band search makes it
BAND_RUN = 16e-9
BAND_WINDOW = 6e-9

# the lock point of this bench's vco from two runs either side of it. The tank still
# drifts by a few hundredths of a MHz a ns at 25 ns, so the frequency is taken late,
# near the time at which the ripple run is measured. The plan's gain only centres the
# first pair. The spur's Kvco is the loops' own, with the divider pair on the tank.
KVCO_RUN = 40e-9
KVCO_WINDOW = 12e-9
KVCO_SPAN = 0.05
KVCO_GUESS = 80e6
KVCO_PAIRS = 3

LOADED_RUNS = 2
LOADED_CENTRING = 0.025

EDGES_RUN = 26e-9
EDGE_TRAIN_TOLERANCE = 1e-12

# the pump's own balance without the vco, from the last two of five comparisons
SEARCH_COMPARISONS = 5
SEARCH_USED = 2
SEARCH_FIRST = (0.0, 20e-12)
SEARCH_RUNS = 8
CHARGE_TOLERANCE = 0.2e-15

# The vco's ripple moves the pump's charge (by 16 fC at ff), so the ripple runs move fb
# until their own charge is nil. 0.2 fC leaves at most 35 uV at 125 MHz on the filter's
# 0.7 kOhm, a spur near -99 dBc.
RIPPLE_RUNS = 4
RIPPLE_CHARGE_TOLERANCE = 0.2e-15

# ripple run: vctrl held while the vco starts, one period to settle, then four analysed.
# The floor (a spur near -104 dBc) passes the few uV by which the first harmonic
# alternates from one period to the next at ff.
RELEASE_AFTER = 20e-9
SETTLE_PERIODS = 1
REPEAT_PERIODS = 3
EXTRA_PERIODS = 4
REPEAT_TOLERANCE = 0.05
REPEAT_FLOOR = 20e-6
HARMONICS = 16
POINTS = 512
# the 8 GHz ripple is read between comparisons, clear of the pump's pulses
QUIET_START = 1.5e-9
QUIET_STOP = 1.0e-9


class Run(blocks.Run):
    """A run whose log is read as the loop decks read theirs: the ripple deck at ff
    finds its operating point by source stepping, which reports a singular matrix in
    a step that then completes."""

    def log_problem(self, text):
        problem = loopdeck.log_problem(text)
        if problem is None and "Error on line" in text:
            problem = "Error on line"
        return problem


def tank_frequency(time, waves, start, stop):
    tank = blocks.difference(waves["tank_p"], waves["tank_n"])
    crossings = edges.rising_edges(time, tank, 0.0)
    return blocks.window_frequency(crossings, start, stop)


def edge_train(found):
    """The feedback train from its second edge, which must be steady at the
    reference period, extended back one period."""
    if len(found) < 3:
        raise edges.MeasurementError(f"{len(found)} feedback edges in the pre-run, expected 3")
    for earlier, later in zip(found[1:], found[2:]):
        if abs(later - earlier - PERIOD) > EDGE_TRAIN_TOLERANCE:
            raise edges.MeasurementError(f"feedback edges {later - earlier:.5e} s apart, not the reference period")
    return found[1] - PERIOD


def first_reference(train, offset):
    """First reference edge for a feedback train, `offset` ahead of it; a
    positive offset puts fb late."""
    first = train - offset
    while first < 0.2e-9:
        first += PERIOD
    return first


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    supply = float(os.environ["SIGNOFF_VDD"])
    middle = supply / 2
    threshold = supply / 2
    pool = blocks.Pool(int(os.environ.get("NQC_SPICE_SLOTS", "2")))
    runs = []
    numbers = itertools.count()

    def run(name, deck, values, columns, stop, stop_parameter=True):
        if stop_parameter:
            values = {"stop": f"{stop:.6e}", **values}
        job = Run(folder, name, deck, values, header, netlist, columns, stop)
        runs.append(job)
        return pool.submit(job)

    def loaded_run(band, centre, number):
        return run(f"kvco_loaded{number}", blocks.LOCKED_VCO_DECK, blocks.locked_vco_values(band, centre),
                   blocks.LOCKED_VCO_COLUMNS, blocks.LOCKED_VCO_STOP, stop_parameter=False)

    try:
        # Kvco at the band that the loops choose, from the loaded vco at band 8 and mid-supply,
        # and the ripple at the band that this bench's own vco chooses, whose lock point lies
        # nearer the loops' than the stand-in load gives at their band
        first_loaded = loaded_run(BAND, middle, 0)
        band_runs = {band: run(f"band{band}", "pump_vco.sp", {"band": band, "vc": f"{middle:.4f}"},
                               ["tank_p", "tank_n"], BAND_RUN)
                     for band in (BAND, BAND + 1)}
        edge_run = run("edges", "pump_edges.sp", {}, ["fb"], EDGES_RUN)
        at_middle = {}
        for band, job in band_runs.items():
            time, waves = pool.wait(job).waves()
            at_middle[band] = tank_frequency(time, waves, BAND_RUN - BAND_WINDOW, BAND_RUN)
        step = blocks.band_step(at_middle[BAND], at_middle[BAND + 1], BAND, BAND + 1)
        loaded = blocks.oscillator_points(pool.wait(first_loaded), need_dividers=False)
        value, slope = blocks.vco_curve(loaded["vctrl"], loaded["vco"], loaded["moments"])
        loop_band = blocks.choose_band(value(middle), step, TARGET)
        band = blocks.choose_band(at_middle[BAND], step, TARGET)
        estimate = middle + (TARGET - (at_middle[BAND] - step * (band - BAND))) / KVCO_GUESS

        # the lock point of this bench's vco
        for attempt in range(KVCO_PAIRS):
            levels = (estimate - KVCO_SPAN, estimate + KVCO_SPAN)
            pair = [run(f"kvco{attempt}_{side}", "pump_vco.sp", {"band": band, "vc": f"{level:.4f}"},
                        ["tank_p", "tank_n"], KVCO_RUN)
                    for side, level in zip(("low", "high"), levels)]
            points = []
            for level, job in zip(levels, pair):
                time, waves = pool.wait(job).waves()
                points.append((level, tank_frequency(time, waves, KVCO_RUN - KVCO_WINDOW, KVCO_RUN)))
            secant = (points[1][1] - points[0][1]) / (levels[1] - levels[0])
            if secant <= 0:
                raise edges.MeasurementError(f"Kvco {secant:.4g} Hz/V is not positive at band {band}")
            vctrl_lock = loopdeck.lock_point(points[0], points[1], TARGET)
            if abs(vctrl_lock - estimate) <= KVCO_SPAN:
                break
            estimate = vctrl_lock
        else:
            raise edges.MeasurementError(f"no lock point within {KVCO_SPAN} V of {KVCO_PAIRS} pairs of runs")
        if not blocks.VCTRL_MIN <= vctrl_lock <= blocks.VCTRL_MAX:
            raise edges.MeasurementError(f"lock point {vctrl_lock:.3f} V at band {band} lies outside the pump's range")

        # Kvco at the lock point with the divider pair and buffers on the tank. The curve is
        # not quadratic over 0.3 V, so its slope is read from runs centred near the lock
        # point, as the model bench's are, and a lock point farther off is run again.
        centre = middle
        if loop_band != BAND or not loaded["locked"]:
            centre = middle + (TARGET + step * (loop_band - BAND) - value(middle)) / slope(middle)
            loaded = blocks.oscillator_points(pool.wait(loaded_run(loop_band, centre, 1)))
        for number in range(2, 2 + LOADED_RUNS):
            try:
                kvco, loaded_lock = blocks.locked_vco_lock(loaded)
                if abs(loaded_lock - centre) <= LOADED_CENTRING:
                    break
                centre = loaded_lock
            except edges.MeasurementError:
                value, slope = blocks.vco_curve(loaded["vctrl"], loaded["vco"], loaded["moments"])
                centre += (TARGET - value(centre)) / slope(centre)
            if number == 1 + LOADED_RUNS:
                raise edges.MeasurementError(f"the loaded vco's lock point is not within {LOADED_CENTRING} V of "
                                             f"the centre of its runs after {LOADED_RUNS} more runs")
            loaded = blocks.oscillator_points(pool.wait(loaded_run(loop_band, centre, number)))

        time, waves = pool.wait(edge_run).waves()
        train = edge_train(edges.rising_edges(time, waves["fb"], threshold))

        # the pump's own balance: fb placed against ref until its net charge a comparison is nil
        searched = []
        corrections = []

        def charge_run(offset):
            first = first_reference(train, offset)
            return run(f"charge{next(numbers)}", "pump_charge.sp", {"vlock": f"{vctrl_lock:.5f}", "first": f"{first:.6e}"},
                       ["ref", "fb", "ipump"], first + (SEARCH_COMPARISONS - 0.5) * PERIOD)

        def charge_of(offset, job):
            time, waves = pool.wait(job).waves()
            reference = edges.rising_edges(time, waves["ref"], threshold)
            used = reference[-SEARCH_USED - 1:-1]
            if len(used) < SEARCH_USED:
                raise edges.MeasurementError(f"{len(reference)} reference edges in {job.name}")
            measured = edges.edge_errors(used, edges.rising_edges(time, waves["fb"], threshold))
            actual = sum(measured) / len(measured)
            charges = spur.period_charges(spur.Record(time, waves["ipump"]), [edge - PERIOD / 2 for edge in used], PERIOD)
            corrections.append(offset - actual)
            searched.append((actual, sum(charges) / len(charges)))
            print(f"{job.name}: fb {actual * 1e12:+.2f} ps, {searched[-1][1] * 1e15:+.3f} fC a comparison")

        for offset, job in [(offset, charge_run(offset)) for offset in SEARCH_FIRST]:
            charge_of(offset, job)
        while min(abs(charge) for _, charge in searched) > CHARGE_TOLERANCE:
            if len(searched) >= SEARCH_RUNS:
                raise edges.MeasurementError(
                    f"the net charge is not within {CHARGE_TOLERANCE * 1e15:.2f} fC after {SEARCH_RUNS} runs")
            offset = balance(searched) + sum(corrections) / len(corrections)
            charge_of(offset, charge_run(offset))
        pump_offset = balance(searched)
        aligned_charge = spur.interpolate(searched, 0.0)
        slope = spur.charge_slope(searched, pump_offset)

        # ripple runs with the vco on vctrl, moved until their own net charge is nil
        def ripple_run(offset, periods_after):
            first = first_reference(train, offset + sum(corrections) / len(corrections))
            release = first + PERIOD / 2
            while release < RELEASE_AFTER:
                release += PERIOD
            stop = release + (periods_after + 0.5) * PERIOD + 0.2e-9
            job = run(f"ripple{next(numbers)}", "pump_ripple.sp",
                      {"vlock": f"{vctrl_lock:.5f}", "band": band, "first": f"{first:.6e}", "release": f"{release:.6e}"},
                      ["ref", "fb", "vctrl", "ipump", "tank_p", "tank_n"], stop)
            time, waves = pool.wait(job).waves()
            start = release + (periods_after - REPEAT_PERIODS - 1) * PERIOD
            end = start + (REPEAT_PERIODS + 1) * PERIOD
            f_vco = tank_frequency(time, waves, start, end)
            smoothing = 1 / (2 * f_vco)
            vctrl = spur.Record(time, waves["vctrl"])
            amplitudes, change = spur.ripple_harmonics(vctrl, start, REPEAT_PERIODS + 1, PERIOD, smoothing,
                                                       HARMONICS, POINTS)
            reference = [edge for edge in edges.rising_edges(time, waves["ref"], threshold) if start < edge < end]
            measured = edges.edge_errors(reference, edges.rising_edges(time, waves["fb"], threshold))
            starts = [start + number * PERIOD for number in range(REPEAT_PERIODS + 1)]
            charges = spur.period_charges(spur.Record(time, waves["ipump"]), starts, PERIOD, smoothing)
            result = {
                "job": job,
                "f_vco": f_vco,
                "amplitudes": amplitudes,
                "change": change,
                "repeats": spur.repeats(amplitudes, change, REPEAT_TOLERANCE, REPEAT_FLOOR),
                "offset": sum(measured) / len(measured),
                "charge": sum(charges) / len(charges),
                "ripple_8ghz": spur.quiet_tone(vctrl, 2 * f_vco, reference, PERIOD, QUIET_START, QUIET_STOP),
            }
            print(f"{job.name}: fb {result['offset'] * 1e12:+.2f} ps, {result['charge'] * 1e15:+.3f} fC a comparison, "
                  f"largest change of a harmonic from one period to the next {change * 1e6:.2f} uV")
            return result

        balanced = []
        periods_after = SETTLE_PERIODS + REPEAT_PERIODS + 1
        offset = pump_offset
        while True:
            if len(balanced) >= RIPPLE_RUNS:
                raise edges.MeasurementError(
                    f"the net charge with the vco is not within {RIPPLE_CHARGE_TOLERANCE * 1e15:.2f} fC after {RIPPLE_RUNS} runs")
            result = ripple_run(offset, periods_after)
            if not result["repeats"]:
                periods_after += EXTRA_PERIODS
                result = ripple_run(offset, periods_after)
                if not result["repeats"]:
                    raise edges.MeasurementError(f"vctrl's ripple does not repeat within {periods_after} periods")
            balanced.append((result["offset"], result["charge"]))
            if abs(result["charge"]) <= RIPPLE_CHARGE_TOLERANCE:
                break
            offset = result["offset"] - result["charge"] / slope if len(balanced) == 1 else balance(balanced)
        vco_charge = balanced[0][1] - spur.interpolate(searched, balanced[0][0])
        worst, harmonic = spur.worst_spur(kvco, result["amplitudes"], F_REF)
    finally:
        pool.close()

    ripple = result["job"]
    print(f"band = {band}")
    print(f"band_step_mhz = {step / 1e6:.2f}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"loaded_band = {loop_band}")
    print(f"loaded_vctrl_lock_v = {loaded_lock:.4f}")
    print(f"secant_kvco_mhz_per_v = {secant / 1e6:.2f}")
    print(f"vco_ghz = {result['f_vco'] / 1e9:.5f}")
    print(f"net_charge_fc = {aligned_charge * 1e15:.3f}")
    print(f"pump_offset_ps = {pump_offset * 1e12:.2f}")
    print(f"vco_charge_fc = {vco_charge * 1e15:.3f}")
    print(f"static_offset_ps = {result['offset'] * 1e12:.2f}")
    print(f"residual_charge_fc = {result['charge'] * 1e15:.3f}")
    for number, amplitude in enumerate(result["amplitudes"], 1):
        print(f"harmonic {number}: {abs(amplitude) * 1e6:.2f} uV, {spur.spur_dbc(kvco, abs(amplitude), number, F_REF):.2f} dBc")
    print(f"ripple_125mhz_uv = {abs(result['amplitudes'][0]) * 1e6:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"spur_dbc = {worst:.2f}")
    # the dividers halve the phase deviation
    print(f"spur_output_dbc = {worst - 20 * math.log10(2):.2f}")
    print(f"ripple_8ghz_mv = {2 * result['ripple_8ghz'] * 1e3:.2f}")
    print(f"repeat_change_uv = {result['change'] * 1e6:.2f}")

    with open(os.path.join(folder, "pump_runs.csv"), "w") as handle:
        handle.write("run,cpu_s,simulated_ns,time_points\n")
        for job in runs:
            handle.write(f"{job.name},{job.cpu_seconds:.1f},{job.stop * 1e9:.1f},{job.points}\n")
            print(f"run {job.name}: {job.cpu_seconds:.1f} s CPU, {job.stop * 1e9:.1f} ns, {job.points} time points")
    print(f"simulated_ns = {ripple.stop * 1e9:.1f}")
    print(f"time_points = {ripple.points}")
    print(f"ripple_cpu_s = {ripple.cpu_seconds:.0f}")
    print(f"total_simulated_ns = {sum(job.stop for job in runs) * 1e9:.1f}")
    print(f"total_time_points = {sum(job.points for job in runs)}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {sum(job.cpu_seconds for job in runs) + own.ru_utime + own.ru_stime:.0f}")


def balance(points):
    """Offset of nil charge, within a quarter period."""
    zero = spur.zero_crossing(points)
    if abs(zero) > PERIOD / 4:
        raise edges.MeasurementError(f"the charge balances at {zero * 1e12:.0f} ps, beyond a quarter period")
    return zero


if __name__ == "__main__":
    try:
        main()
    except (edges.MeasurementError, KeyError, OSError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
