# Divider bench: the 16 ps step read the sustained range a step off

## Cause

The divider bench ran its coarse map, lock points and sustained-range staircase at a 16 ps step, about 16 steps a cycle of the 4 GHz injection, and its 4.0 GHz point for 55 ns at 16 ps. Trap integration runs a tank slow by about (w h)^2/12, which for an ideal 2 GHz LC tank is 1.99330 GHz at 16 ps against 1.99934 GHz at 5 ps, 0.3% or two thirds of the staircase's 0.5% step. The staircase starts at a free-running frequency taken at 5 ps, so the divider it drove at 16 ps sat 0.3% low against its own start. The low side therefore read wide and the high side narrow.

## Fix

Every run of the deck now steps at most 5 ps, 50 steps a cycle of the injection: the coarse map, every lock point and rerun, and both staircase runs. The 4.0 GHz point runs 90 ns at once, and every other point 55 ns, with a 90 ns rerun where it is not locked. The pauses that end each staircase step are 9 ps wide, under two time steps. The deck prints its CPU time, points and rejected points at the end (`rusage all`), beside its own simulated time and point count.

## Results

`signoff sim signoff/nilquadclock.toml divider --corner C --out build/runs/div5_C`, extracted pair, models configuration, one core each with two runs side by side:

| Figure | tt | ss | ff |
|---|---|---|---|
| Span locked from 4.0 GHz | 3.85 to 4.15 GHz | 3.85 to 4.15 GHz | 3.88 to 4.15 GHz (3.85 GHz not locked on codes 15 and 14) |
| Sustained range below and above, 5 ps | 2.5%, 3.5% | 2.5%, 1.5% | 0.5%, 4.5% (the staircase's end) |
| Same, 16 ps (CI run of this landing) | 2.5%, 3% | 3%, 1.5% | 1%, 4.5% |
| Last steps held, low I and Q, high I and Q | 5 5 7 7 | 5 5 3 4 | 1 3 9 9 |
| Free-running at the band code against 2.000 GHz | +0.486% | -0.322% | +1.470% |
| Coarse code at 4.0 GHz | 9 | 6 | 9 |
| Transient runs, simulated time, time points | 21, 1,368 ns, 273,901 | 21, 1,288 ns, 257,917 | 24, 1,643 ns, 328,946 |
| CPU (user and system) | 901 s | 826 s | 978 s |

With the tank no longer slow, the ss low side falls a step (divider Q at the greatest swing fails step 6), and the tt high side gains one. At ff divider I at the least swing is still phase locked at -1% and -1.5%, but its swing falls by 2.3% and 3.0% between the windows, so the swing test stops it at 0.5%. The map at ff sits 0.3% higher than at 16 ps, so code 15, the end of the bank, free-runs at 1.9709 GHz, and 3.85 GHz (1.925 GHz at the output, 2.3% below it) is beyond the low side on codes 15 and 14. The ff span row divider_low therefore misses at 3.88 GHz, where the 16 ps runs passed. The bank needs more range at ff, or the low side more margin, and neither was changed here.

The runs cost 15.0, 13.8 and 16.3 CPU-minutes against the table's 15 a corner. The analog configuration runs the same map and lock points without the staircase (`signoff sim signoff/nqc_divider_pair.toml divider --corner C --out build/runs/pair5_C`): 590, 526 and 670 CPU-s at tt, ss and ff against its 8 minutes, with the same span (3.88 GHz at ff).
