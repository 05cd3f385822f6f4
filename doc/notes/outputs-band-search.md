# Outputs bench: band search per sample

The outputs bench took the VCO's band from a table, one entry a process corner (8, 7 and 9 from the model bench), and moved vctrl by the table's Kvco to reach 4.0 GHz. It stopped where that vctrl fell outside the 0.5 to 1.3 V window of the vctrl window comparators.

## Cause

The table has no mismatch, while mismatch moves the VCO by up to about 1.2% between samples, more than a band step (23 to 28 MHz). In the CI run of the drawn pair, 5 of the 15 runs stopped before they were judged. In ff samples 1 and 3 the VCO ran at 4.0469 and 3.9692 GHz at band 9 and 0.94 V, which needs 0.17 and 1.44 V.

## Fix

The bench now steps the band as the control logic does in acquire. It starts at the table's band and vctrl, measures the VCO from 4 to 8 ns, and where the vctrl needed for 4.0 GHz lies above the window it moves to the next lower code (a faster VCO), and below it to the next higher one, clamped at 0 and 15. Each band tried is a new start of the main run, and the last one carries on as the main run. The run fails only where the clamp stops a step, or where two bands put vctrl on opposite sides of the window, since the loop cannot lock there either. The dividers' free-running frequencies are measured again at the band that the sample ends on, so the detuning is that of the chip's own code. The bench prints every band tried with its VCO frequency and vctrl, the number of steps and the final band.

The functions that choose the step (`rail_step` and `next_band` in scripts/nqc/quadrature.py) are covered by tests with the ff cases above and with both clamps.
