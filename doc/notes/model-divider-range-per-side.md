# Divider model: one locking range for both sides hid the ff failure

## Cause

The divider model took one locking range, fitted with Adler's relation to divider I's lag over the VCO run's vctrl steps near the centre, and used it on both sides of the free-running frequency. The drawn pair holds lock much further on one side than on the other: at 5 ps the divider bench's staircase holds 2.5% below and 3.5% above at tt, 2.5% and 1.5% at ss, and 0.5% and at least 4.5% at ff. With about 40 MHz (2%) each side at ff, the model kept both dividers locked where the circuit loses the low side at -1%, and the logic bench's range table (20 to 120 MHz) passed every fit.

## Fix

The model now takes div_lock_low and div_lock_high, and Adler's relation uses the range of the side on which the injection lies. The model bench runs the divider bench's own deck (benches/model_divider_sustain.sp includes benches/divider.sp with span_search 0), which takes the free-running frequency at the band code at 5 ps and then both staircase runs, as the divider bench does. The first staircase run alone (divider I down and divider Q up, both at the VCO's least swing) read 2.0% above at ss against the divider bench's 1.5% in a model bench run that was not kept, because divider I at the greatest swing holds least on that side. Each side is the last step held times the fitted free-running frequency at the lock band. The Adler fit is still printed (div_adler_range_mhz) for comparison. The lock, loop and acquire benches measure the blocks again for their own model comparisons without the staircase, which would add about 4 CPU-minutes to each and has no drive levels at the crossings, so they give both sides Adler's fit as before. The logic bench's table now allows 8 to 55 MHz below and 25 to 95 MHz above, the circuit's sides at the three corners with about half a step to spare, and its corner sets take the divider bench's shares times their own free-running frequency.

## What it shows

With the ff set's dividers at +1.48% from half of 4.0 GHz at band 9 and the low side at 10.25 MHz (0.5%), both dividers are out of lock at release, the feedback divider counts a free-running divider, and vctrl runs to the rails (normal_ff). The new case divider_off_centre_ff puts the ff fit's dividers exactly 1.5% above centre and fails the same way. This is the model's view of why the outputs bench stops at ff: the dividers free-run above the VCO's half frequency there, on the side where the drawn pair holds least. Neither is a fault of nqc_control.

## Cases kept as listed misses

Counted as failures, the two cases failed logic_failures without any fault, so signoff found that the planted logic slips (tests/faults/final_move_one_chop_state.patch and restart_keeps_iq_swap.patch) could catch nothing (CI run of this landing, faults 2 of 4). Both cases now stand as known misses outside the failure count (KNOWN_CASES in benches/logic.py). They still run and print their first failure, a case of them that stops early still fails the bench, and the pending row logic_ff_divider_range holds them until the dividers are centred at ff.
