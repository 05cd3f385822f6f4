# Release retimer: hold and fb_rst released on clk

## Cause

The feedback divider's reset puts the count's first fb edge about one reference period after the release, which holds the first phase error to a fraction of a ck_i cycle only if hold and fb_rst fall shortly after a ref edge. nqc_control registers both on clk, which the ref prescaler raises on ref's falling edge, 4.2 to 4.3 ns after ref's rising edge, and no circuit between the logic and the pump retimed them. The acquire bench drove both pins from ideal sources 0.3 ns after a ref edge, and the loop model retimed them by 0.3 ns, so neither showed the lag. Driven from clk through a 0.7 ns flop, fb lagged ref by 5.15 ns after release at ss and vctrl climbed to 1.65 V, above vc_high at 1.24 V.

The model also passed hold and fb_rst straight through until the first ref edge. The lock and loop benches hold ref low for 25 to 35 ns in their pre-runs, so a retimer that stores its state dynamically would float there, and a static one could start with fb_rst high and hold the feedback divider for the whole pre-run, which the model could not show.

## Fix

nqc_release_retimer (spice/nqc_release_retimer.spice) sits in nqc_top between the top pins hold and fb_rst and the pump and the feedback divider. It holds two static master-slave flops on ref's rising edge, which keep hold set and fb_rst clear while en is low and until the first ref edge after en rises. Its clock-to-Q is 0.16, 0.21 and 0.13 ns at tt, ss and ff, against the plan's 0.4 ns, and its release delay alone (the falling outputs) is 138, 174 and 110 ps (datasheet, Release retimer).

The lock and loop decks pin the retimer's slave latches to the levels of the hold and fb_rst pins (scripts/nqc/loopdeck.py, Preset and retimer_start), and the loop model takes the same state as hold_start and fb_rst_start and the measured release delay as retime_delay. The acquire bench now releases hold and fb_rst from two kit flops on the top's clk, through the retimer, at each corner's own band and over the phase of ck_i. vctrl stays within 0.718 to 0.980 V at tt, 0.813 to 1.034 V at ss and 0.637 to 0.957 V at ff, inside the narrow window at each corner (datasheet, Acquire at every corner).
