# Loop and lock benches: CPU against the plan's table

The plan gives the loop bench 10 CPU-minutes a corner and the lock bench 22. Both stay well above that. Almost all of their CPU goes into whole-top transistor runs at the 5 ps maximum step, which cost 30 to 35 ms a point on the shared machine of these runs (doc/notes/loop-transistor-run-cost.md measured 22 ms with less load). The lock bench's 40-cycle loop run alone is about 66,000 points, and the loop bench's ten-cycle run with its pre-run about 23,000, so neither bench can meet its share at this step and device count without losing the runs that its rows judge.

## What was cut

- The lock bench's two open-loop runs last 40 ns instead of 48 ns, and the lock point comes from the tank's crossings from 24 ns on, where the feedback edges' fit had used 16 to 48 ns. The tank's frequency still falls by about 0.03 MHz a ns at 25 ns, so 30 ns runs (build/runs/after_lock_tt) put the lock point 4 mV lower (0.889 V) than 40 ns runs (0.893 V).
- Both benches' pre-runs stop once they hold three feedback edges at the corners seen so far (25 ns in the lock bench, 27 ns in the loop bench instead of 34 and 32 ns), and run again for 34 or 35 ns only where they find fewer. The lock bench's start shift now uses the second and third edges as the train.
- The lock bench's loop run ends 0.5 ns after the last reference edge instead of 1 ns, and so does the settling run.
- With `NQC_SPICE_SLOTS=1` both benches run one ngspice process at a time, which leaves their CPU unchanged but lets two benches share two cores.

The settling run doubled to 64 cycles (doc/notes/loop-settling-drift.md), which costs more than these cuts save. A 20 ps maximum step for it saved only 9% of its points and moved its edges by up to 3.3 ps, so it was not taken.

## Runs

Every run is `signoff sim signoff/nilquadclock.toml BENCH --corner C --out build/runs/FOLDER`, on the schematic blocks with the extracted divider pair, with NQC_SPICE_SLOTS=1 for the after runs. CPU is each bench's own printout (ngspice's user and system time from wait4), with two or more other workers' ngspice processes on the same 8 cores, so a CPU figure is only good to about 20%. Time points are the better measure of what was cut.

| Bench, corner (folder) | Run | Simulated | Points | CPU s |
|---|---|---|---|---|
| loop, tt, before (before_loop_tt) | block measurements | | | 202 |
| | two pre-runs | 32 ns, 32 ns | 3,313, 6,415 | 257 |
| | settling run | 256.2 ns | 26,566 | 238 |
| | ten-cycle run | 87.4 ns | 17,622 | 559 |
| | whole bench | | 53,916 | 1,257 |
| loop, tt, after (after_loop_tt) | block measurements | | | 194 |
| | two pre-runs | 27 ns, 27 ns | 2,800, 5,415 | 244 |
| | settling run | 511.7 ns | 52,978 | 421 |
| | ten-cycle run | 87.4 ns | 17,622 | 567 |
| | whole bench | | 78,815 | 1,427 |
| loop, ss, after (after_loop_ss) | block measurements | | | 271 |
| | two pre-runs | 27 ns, 27 ns | 2,717, 5,415 | 159 |
| | settling run | 512.0 ns | 51,977 | 397 |
| | ten-cycle run | 88.2 ns | 17,780 | 528 |
| | whole bench | | 77,889 | 1,356 |
| loop, ff, after (after_loop_ff) | block measurements | | | 309 |
| | two pre-runs | 27 ns, 27 ns | 3,091, 5,415 | 248 |
| | settling run | 511.6 ns | 58,317 | 433 |
| | ten-cycle run | 87.2 ns | 17,580 | 654 |
| | whole bench | | 84,403 | 1,645 |
| lock, tt, after (after_lock_tt2) | block measurements | | | 160 |
| | two open-loop runs | 40 ns, 40 ns | 16,030 together | 521 |
| | pre-run | 25 ns | 5,015 | 190 |
| | loop run | 327.3 ns | 65,966 | 1,953 |
| | whole bench | | 87,011 | 2,824 |

The CI run of the previous landing gave 1,165, 1,081 and 1,405 CPU-s for the loop bench at tt, ss and ff, with 256 ns settling runs and ten-cycle runs of about 17,650 points. The lock bench before these changes ran two 48 ns open-loop runs, a 34 ns pre-run and a 328 ns loop run of 66,069 points, about 92,000 points in all, so the cut is about 5% of its points.

## Further cuts not made

- Holding the feedback divider's reset (fb_rst) for the first nanosecond would place the first feedback edge near 1.5 ns at every corner instead of 4 to 8 ns. Each transistor run would lose 5 to 7 ns and each pre-run could end near 18 ns. It changes the start that every loop figure comes from, and was not tried.
- KLU saves about 10% on long runs but fails the transient operating point at ff and at 0.85 V at tt (doc/notes/loop-transistor-run-cost.md). A fallback to Sparse on that failure was not tried.
- The block measurements repeat the model bench's VCO runs, which the lock bench overrides with its own open-loop line.
