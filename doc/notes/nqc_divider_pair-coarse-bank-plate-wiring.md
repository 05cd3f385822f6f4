# Divider pair: the drawn coarse bank is no longer binary

The model bench fits the divider's coarse step from divider I at coarse 8 and divider Q at coarse 9. On the extracted pair it gave 8.6 MHz at tt, 9.3 MHz at ss and 6.9 MHz at ff (build/runs/model_tt, model_ss, model_ff, first runs), against 22.7, 24.5 and 20.5 MHz on the schematic (CI run of the previous landing). The divider bench's map on the same netlist moves 65 MHz from code 6 to code 8 at ss (build/runs/pair_divider_ss). With that step, the model's dividers drifted out of their locking range during the calibration at ss, and the lock-time run stopped on the model's assertion ("divider I out of lock: detuning 1.00225 of the locking range").

## Cause

Each switched plate of the coarse bank (a9 to a6, b9 to b6) carries 27 to 54 fF of wiring on the extracted netlist. An off bit then still couples to the tank through its MIM in series with that wiring. For bit 6 (about 20 fF of MIM against about 36 fF of plate wiring) the step from off to on is about a third of the MIM, and for bit 9 (about 151 fF) about three quarters. Going from code 8 to 9 switches only bit 6, so it is the smallest step of the bank.

## Fix

The model bench now fits the coarse step from coarse 6 and coarse 10, the mean over the codes around the band, and places coarse 8 on that line (build/runs/model_ss: the calibration at ss completes, lock time 22.7 us). The bank itself is unchanged. A layout that keeps each plate next to its switch and its MIM, or plates with switches of their own to ground, would make it binary again; until then the divider's code map is uneven, as the divider bench's map shows.

The layout has since been redrawn with the coarse switches on the tank's axis and the two halves mirrored (doc/notes/nqc_divider_pair-layout-balance.md). The plates of a bit now agree within 1.6 fF at 25 to 49 fF, and the step from code 8 to 9 moves the divider 25.8 MHz at tt. Switches to vss under each plate, suggested above, put the on bank on the tank's common mode and quenched both dividers.
