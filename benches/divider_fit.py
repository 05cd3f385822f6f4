#!/usr/bin/env python3
"""Locking range of the divider pair predicted from a third-order fit of its core's
transfer, against lock runs near each predicted end.

Run by signoff with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from nqc import blocks, divider_fit, edges, loopdeck  # noqa: E402

# largest first, so that each smaller amplitude starts from the ratio found above it
AMPLITUDES = (0.5, 0.4, 0.3, 0.2, 0.1, 0.05)
COARSE = blocks.BAND_CENTRE
FINE = blocks.FINE_CENTRE
SWEEP_POINTS = 101
# the first amplitude brackets by halving, because the prediction can be out by more than 2
FIRST_RUNS = 4
FIRST_FACTOR = 2.0
SEARCH_RUNS = 3
SEARCH_FACTOR = 1.5
# The lock decision reads the 24 ns before the end of the run. The pull-in slows as the
# range narrows, and at 50 mV the phase still drifted 0.006 to 0.012 cycle a window at
# 40 ns, so runs below 100 mV are lengthened in proportion.
LOCK_RUN = 40e-9
LOCK_RUN_AMPLITUDE = 0.1
# where no range is predicted the search starts here
FALLBACK_DETUNING = 0.005
SHARED = ("divider_fit_pair.cir", "divider_lock.ctl", "divider_frequency.ctl")
FREE_RUN = 40e-9


class Run(blocks.Run):
    # source stepping in the lock runs' operating point can report a singular matrix in a
    # step that then completes, so the log is read as the loop decks read theirs
    def log_problem(self, text):
        problem = loopdeck.log_problem(text)
        if problem is None and "Error on line" in text:
            problem = "Error on line"
        return problem

    def start(self):
        os.makedirs(self.folder, exist_ok=True)
        for name in SHARED:
            path = os.path.join(self.folder, name)
            if os.path.lexists(path):
                os.remove(path)
            os.symlink(os.path.join(ROOT, "benches", name), path)
        super().start()


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    pool = blocks.Pool(int(os.environ.get("NQC_SPICE_SLOTS", "2")))
    runs = []

    def submit(name, deck, values, stop=None):
        job = Run(folder, name, deck, {"coarse": COARSE, "fine": FINE, **values}, header, netlist, [], stop)
        runs.append(job)
        return pool.submit(job)

    try:
        # tank, coupling and bias at the core's operating point
        free = submit("free", "divider_fit_free.sp", {"stop": f"{FREE_RUN:.6e}"}, FREE_RUN)
        tank = pool.wait(submit("tank", "divider_fit_tank.sp", {}))
        bias = divider_fit.parse_values(tank.log_text, ("bias_gate", "bias_tail", "gate_coupling"))
        frequency, impedance = divider_fit.read_tank(os.path.join(tank.folder, "divider_fit_tank.dat"))
        f_r, z_diff, q = divider_fit.tank_peak(frequency, impedance)
        # a half core's current meets half the differential impedance
        h_o = z_diff / 2

        # the fit spans the largest incident amplitude at the lower gates
        span = bias["gate_coupling"] * max(AMPLITUDES)
        sweep = pool.wait(submit("sweep", "divider_fit_sweep.sp",
                                 {"bias_gate": f"{bias['bias_gate']:.6f}", "bias_tail": f"{bias['bias_tail']:.6f}",
                                  "span": f"{span:.6f}", "points": SWEEP_POINTS}))
        gate, current = divider_fit.read_sweep(os.path.join(sweep.folder, "divider_fit_sweep.dat"))
        a0, a1, a2, a3 = divider_fit.fit_cubic(gate - bias["bias_gate"], current)
        residual = max(abs(current - (a0 + a1 * (gate - bias["bias_gate"]) + a2 * (gate - bias["bias_gate"]) ** 2
                                      + a3 * (gate - bias["bias_gate"]) ** 3)))

        pool.wait(free)
        running = divider_fit.parse_values(free.log_text, ("free_i", "free_q"))
        f_free = 0.5 * (running["free_i"] + running["free_q"])

        print(f"free_running_ghz = {f_free / 1e9:.5f}")
        print(f"tank_f_peak_ghz = {f_r / 1e9:.5f}")
        print(f"tank_h_o_ohm = {h_o:.1f}")
        print(f"tank_q = {q:.3f}")
        print(f"gate_coupling = {bias['gate_coupling']:.4f}")
        print(f"fit_span_v = {span:.4f}")
        print(f"fit_a0_ma = {a0 * 1e3:.5f}")
        print(f"fit_a1_ms = {a1 * 1e3:.5f}")
        print(f"fit_a2_ma_per_v2 = {a2 * 1e3:.5f}")
        print(f"fit_a3_ma_per_v3 = {a3 * 1e3:.5f}")
        print(f"fit_residual_ua = {residual * 1e6:.2f}")

        # prediction about twice the free-running frequency, which is the paper's w_r; the
        # tank's small-signal peak sits about 0.3% lower at tt, more than the range at 50 mV
        centre = 2 * f_free
        predicted = {}
        for amplitude in AMPLITUDES:
            v_i = bias["gate_coupling"] * amplitude
            predicted[amplitude] = divider_fit.predicted_detuning(h_o, q, a1, a2, a3, v_i)

        # lock runs, both sides of one amplitude at a time
        rows = []
        ratio = {-1: 1.0, 1: 1.0}
        for amplitude in AMPLITUDES:
            first = amplitude == AMPLITUDES[0]
            searches = {}
            for side in (-1, 1):
                start = predicted[amplitude] * ratio[side] if predicted[amplitude] > 0 else FALLBACK_DETUNING
                searches[side] = divider_fit.Search(start, FIRST_RUNS if first else SEARCH_RUNS,
                                                    FIRST_FACTOR if first else SEARCH_FACTOR)
            step = 0
            while not all(search.done() for search in searches.values()):
                jobs = {}
                for side, search in searches.items():
                    f_inject = centre * (1 + side * search.trial)
                    stop = LOCK_RUN * max(1.0, LOCK_RUN_AMPLITUDE / amplitude)
                    name = f"lock_{amplitude * 1e3:.0f}mv_{'low' if side < 0 else 'high'}_{step}"
                    jobs[side] = submit(name, "divider_fit_lock.sp",
                                        {"amplitude": f"{amplitude:.4f}", "f_inject": f"{f_inject:.6e}",
                                         "stop": f"{stop:.6e}"}, stop)
                for side, job in jobs.items():
                    pool.wait(job)
                    locked = divider_fit.parse_lock(job.log_text)
                    print(f"run {job.name}: {job.values['f_inject']} Hz, locked {int(locked)}")
                    searches[side].record(locked)
                step += 1

            low_end, low_inner, low_outer = searches[-1].end()
            high_end, high_inner, high_outer = searches[1].end()
            if predicted[amplitude] > 0:
                for side, end in ((-1, low_end), (1, high_end)):
                    if end > 0:
                        ratio[side] = end / predicted[amplitude]
            measured_low = centre * (1 - low_end)
            measured_high = centre * (1 + high_end)
            measured = measured_high - measured_low
            width = 2 * centre * predicted[amplitude]
            gap = divider_fit.gap_pct(width, measured)
            open_ends = [f"every run locked on the {name} side" for name, outer in
                         (("low", low_outer), ("high", high_outer)) if outer is None]
            open_ends += [f"no run locked on the {name} side" for name, inner in
                          (("low", low_inner), ("high", high_inner)) if inner == 0]
            rows.append({
                "amplitude": amplitude,
                "predicted_low": centre * (1 - predicted[amplitude]),
                "predicted_high": centre * (1 + predicted[amplitude]),
                "measured_low": measured_low,
                "measured_high": measured_high,
                "low_bracket": (None if low_inner == 0 else centre * (1 - low_inner),
                                None if low_outer is None else centre * (1 - low_outer)),
                "high_bracket": (None if high_inner == 0 else centre * (1 + high_inner),
                                 None if high_outer is None else centre * (1 + high_outer)),
                "gap": gap,
                "open": open_ends,
            })
    finally:
        pool.close()

    rows.sort(key=lambda row: row["amplitude"])
    with open(os.path.join(folder, "divider_fit.csv"), "w") as handle:
        handle.write("amplitude_mv,predicted_low_ghz,predicted_high_ghz,measured_low_ghz,measured_high_ghz,"
                     "low_locked_ghz,low_unlocked_ghz,high_locked_ghz,high_unlocked_ghz,gap_pct\n")
        for row in rows:
            brackets = [row["low_bracket"][0], row["low_bracket"][1], row["high_bracket"][0], row["high_bracket"][1]]
            text = ",".join("" if value is None else f"{value / 1e9:.5f}" for value in brackets)
            handle.write(f"{row['amplitude'] * 1e3:.0f},{row['predicted_low'] / 1e9:.5f},"
                         f"{row['predicted_high'] / 1e9:.5f},{row['measured_low'] / 1e9:.5f},"
                         f"{row['measured_high'] / 1e9:.5f},{text},{row['gap']:.2f}\n")

    print("amplitude_mv predicted_ghz measured_ghz gap_pct")
    for row in rows:
        note = f" ({', '.join(row['open'])})" if row["open"] else ""
        print(f"{row['amplitude'] * 1e3:.0f} {row['predicted_low'] / 1e9:.4f}-{row['predicted_high'] / 1e9:.4f} "
              f"{row['measured_low'] / 1e9:.4f}-{row['measured_high'] / 1e9:.4f} {row['gap']:.1f}{note}")
    for row in rows:
        print(f"gap_{row['amplitude'] * 1e3:.0f}mv_pct = {row['gap']:.2f}")
    amplitude, worst = divider_fit.worst_gap([(row["amplitude"], row["gap"]) for row in rows])
    print(f"gap_worst_amplitude_mv = {amplitude * 1e3:.0f}")
    print(f"open_brackets = {sum(len(row['open']) for row in rows)}")

    transients = [job for job in runs if job.stop]
    with open(os.path.join(folder, "runs.csv"), "w") as handle:
        handle.write("run,cpu_s,simulated_ns,time_points\n")
        for job in runs:
            simulated = job.stop * 1e9 if job.stop else 0.0
            handle.write(f"{job.name},{job.cpu_seconds:.1f},{simulated:.1f},{job.points or 0}\n")
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"transient_runs = {len(transients)}")
    print(f"simulated_ns = {sum(job.stop for job in transients) * 1e9:.1f}")
    print(f"time_points = {sum(job.points for job in transients)}")
    print(f"cpu_s = {sum(job.cpu_seconds for job in runs) + own.ru_utime + own.ru_stime:.0f}")
    print(f"gap_max_pct = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except edges.MeasurementError as error:
        print(f"divider_fit: {error}", file=sys.stderr)
        sys.exit(1)
