# Outputs bench: CPU of a run

The outputs bench runs one ngspice process for each corner and sample. Every time point evaluates the whole circuit (VCO, divider pair, four buffers, feedback divider and dummies, detector and nqc_bias), and every new transient starts with an operating point that takes about 9 s of gmin stepping at tt. The CPU of a run therefore follows its time points and its count of transients, not the part of the circuit that a transient exercises.

## Where the time went

In the reference runs (build/runs/o6_tt, o6_ss and o6_ff, the code before this change, extracted pair) a run took 295 to 470 CPU-s on the shared machine (load average about 14 on 8 cores), and 600 to 930 CPU-s in CI with eight or nine runs on 8 cores. ss sample 1 is typical.

| Transient | CPU | Simulated | Time points |
|---|---|---|---|
| free-running dividers at the first band, with the parse | 39.0 s | 10 ns | 1,033 |
| comparator sweep, 34 cycles of 8 ns | 57.4 s | 280 ns | 2,944 |
| band trial | 33.0 s | 7.5 ns | 1,284 |
| main run, two pushes | 173.0 s | 58.5 ns | 11,209 |

Where the band moved (ff sample 1), a second band trial and a second free-running run added 78 s and 47 s. In the main run 87% of the steps sit at the 6 ps limit, so its points follow its simulated time.

## Changes

The session now starts with the comparator sweep, and the deck's own run is left out. The dividers free-run once, last, at the band that the sample ends on. That run still has the first band's other settings (fine code 32, vctrl at the corner's start value, no push and iq_swap low), so where the band does not move it is the same run as before, now placed last. Where the band moves, one operating point and one 10 ns run are saved.

The first R1 push uses the corner's own gain, 0.125, 0.0745 and 0.2285 mA a point at tt, ss and ff, taken from the last pushes of samples 1 to 3 in the reference runs. Every reference run needed two pushes, and the first push now lands within 0.05 point of 51%, so the main run is 52.5 ns instead of 58.5 ns.

## Tried and not kept

| Trial | Outcome |
|---|---|
| Comparator sweep with clk at 2 ns | With mismatch the decisions matched the reference at every level in both chop states (tt samples 1 to 5 in build/runs/cut_tt, ss sample 3 in build/runs/comparator_cexp2ss3) with 2,008 points against 3,231 at tt sample 3. Without mismatch at tt the decision at zero input with chop high followed the previous decision, so the chop 1 threshold read +1.25 mV against -1.25 mV, the trim ended at code 30 against 29 and the error after trim was 0.552 deg against 0.144 deg (build/runs/cut_tt). The sweep alone gave the same moved decision at 2 and 4 ns and the reference's at 8 ns (build/runs/comparator_nom2, comparator_nom4 and comparator_nom8). |
| Chop states grouped in the sweep | 2,005 points against 2,008 at 2 ns (build/runs/comparator_cexp2g), so the points come from the clock edges, not from the chop toggles |
| Main-run step of 8 ps | tt sample 3 moved by 0.035 deg after trim (build/runs/step8_tt3), but at ff sample 1 the null moved by 0.66 code, the trim ended at code 28 against 27 and the error after trim went from 0.827 to 1.517 deg (build/runs/new8_ff1). The VCO also reads about 5 MHz lower, which asks 0.07 V more of vctrl in the band search. |
| KLU | ff sample 1 gave the reference's figures to round-off (build/runs/klu_ff1), but at tt sample 3 the comparator sweep stalled in its fifteenth cycle and had used 6.6 CPU-min when it was stopped (build/runs/klu_tt3). |
| `.options noopiter` | The direct Newton solve fails at every corner before gmin stepping, and skipping it saved about 1.5 s an operating point with node voltages within 0.1 uV (build/runs/op_options, op_def and op_noop). It is left out so that every operating point follows the reference's path. |
| `gminsteps=0` or `gminsteps=10` | Neither reached an operating point, and each took about 160 s before its source stepping failed (build/runs/op_options). |
| A shorter free-running run | The frequencies still move by about 0.2% between the 4 to 8 ns and 6 to 10 ns windows in every reference run, so the detuning would change. |
| A shorter code-32 window | ck_i's duty still rises from 49.70% at 29 to 33 ns to 49.93% by 45 ns (tt sample 1), so the untrimmed duty rows follow the window's end. |
| Shorter code, trim or push windows | Each window must hold both chop states, and a shift of the null by a fraction of a code can move the trim by one code, which is 0.35 to 0.7 deg. |

## Results

Every run at the three corners gave the reference's band, trim code, errors before and after trim, spacing error and duties to the last printed digit, and the four ff runs that stop on readings that do not fall with the code stopped on the same readings (build/runs/fin_tt, fin_ss and fin_ff, `signoff sim signoff/nilquadclock.toml outputs --corner C -j 2`, extracted pair). Only the R1 rows moved with the single push, by up to 0.58 code in the null and 0.15 deg in the error (ss sample 4), and the free-running frequencies by at most 20 kHz. The CPU figures are the bench's own, taken while other benches shared the machine, and the same run can differ by a third with the load, so the time points are the firmer comparison.

| Run | Band | Trim code | Error after trim (deg) | Duty min and max (%) | CPU before and after (s) | Time points before and after |
|---|---|---|---|---|---|---|
| tt nominal | 8 | 29 | 0.144 | 49.521 and 50.052 | 379 and 356 | 16,724 and 15,727 |
| tt sample 1 | 8 | 29 | 1.170 | 49.670 and 50.326 | 323 and 252 | 16,629 and 15,631 |
| tt sample 2 | 8 | 33 | 1.036 | 49.226 and 49.995 | 327 and 249 | 16,619 and 15,622 |
| tt sample 3 | 8 | 26 | 1.598 | 49.230 and 50.247 | 362 and 323 | 16,776 and 15,781 |
| tt sample 4 | 8 | 28 | 1.802 | 49.464 and 49.965 | 395 and 249 | 16,712 and 15,715 |
| tt sample 5 | 8 | 24 | 1.483 | 49.378 and 50.136 | 397 and 349 | 16,746 and 15,749 |
| ss nominal | 7 | 32 | 0.239 | 48.729 and 49.949 | 342 and 252 | 16,468 and 15,469 |
| ss sample 1 | 7 | 32 | 0.779 | 48.913 and 50.207 | 302 and 283 | 16,470 and 15,471 |
| ss sample 2 | 7 | 36 | 1.024 | 48.449 and 50.005 | 309 and 307 | 16,433 and 15,434 |
| ss sample 3 | 7 | 26 | 1.649 | 48.384 and 50.101 | 295 and 254 | 16,412 and 15,413 |
| ss sample 4 | 7 | 21 | 4.205 | 48.602 and 49.859 | 353 and 263 | 16,425 and 15,426 |
| ss sample 5 | 7 | 26 | 1.424 | 48.617 and 49.965 | 353 and 275 | 16,400 and 15,401 |
| ff nominal | stopped, in both | | | | | |
| ff sample 1 | 10 | 27 | 0.827 | 49.621 and 49.852 | 470 and 441 | 18,173 and 16,012 |
| ff sample 2 | 9 | 32 | 1.310 | 49.276 and 49.970 | 370 and 368 | 16,920 and 15,911 |
| ff sample 3 | stopped, in both | | | | | |
| ff sample 4 | stopped, in both | | | | | |
| ff sample 5 | stopped, in both | | | | | |

The runs that stop no longer spend a free-running run before they stop. With /usr/bin/time around signoff, the corners took 1,800 CPU-s (tt), 1,653 CPU-s (ss) and 2,151 CPU-s (ff) for their six runs, extraction included.

## What takes the rest

About two thirds of a run is the main run, about 10,200 points at 6 ps over 52.5 ns. Its length is set by the untrimmed duty window, which ends 33 ns after the start, by three code windows of one chop cycle each, by the 9 ns trimmed window and by one push. The comparator sweep takes about 3,200 points at 20 to 35 ms each, against about 15 ms a point in the main run, the band trial 1,284 points, the free-running run about 1,070, and the three operating points about 27 s. A run at tt therefore stays near 250 CPU-s on a lightly loaded machine, against the 180 CPU-s of the plan.
