# Divider fit: a lock run stopped on a time step too small with KLU

The divider_fit bench at tt (build/runs/fit_tt3_klu) stopped in its second run at 50 mV on the high side (4.0363 GHz, 80 ns). ngspice printed "Error: -888.285 out of range for cosh" from the varactor of fine bit 1 on divider I's source node (b.xpair.x25.bcg), then "Timestep too small" at 54.9 ns, and the lock decision failed on the short waveform, so the bench exited non-zero.

## Cause

The run used KLU, as the divider bench does. The same deck without KLU ran to 80 ns and locked (16,008 points, 52.5 CPU-s), and with KLU and reltol=1e-4 it stopped at 45.5 ns in the same way. The two solvers' round-off differs, and with KLU one Newton iteration handed the varactor model a far-off argument that the step control could not recover from.

## Fix

The bench's decks run with ngspice's default solver. The runs at 100 mV and above gave the same decisions with both solvers (build/runs/fit_tt2 with KLU and build/runs/fit_tt4 without).
