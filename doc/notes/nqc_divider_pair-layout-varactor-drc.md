# Divider pair layout: Magic's full rules on the fine-trim varactors

The fine trim uses the kit's sky130_fd_pr__cap_var_lvt, drawn by its own Magic generator. KLayout's deck passes the drawn pair, and Magic's full rules report one licon.16 error ("All taps must be contacted") on the channel of each of the 24 varactors.

## Cause

Magic's sky130A technology lists the varactor type among the n-type taps (allnactivetap) for licon.16, and the varactor's channel cannot carry a diffusion contact. The error appears on a varactor drawn by the generator alone in an empty cell, with no project geometry near it, and a diffusion contact painted against the channel does not remove it.

The generator also leaves the gate contact within 0.15 um of the n-well edge (varac.5), and its guard ring left no room for more well.

## Fix

The varactors are drawn without the generator's guard ring and with a gate contact on one side only, and the script extends the n-well 0.15 um past the gate poly. That clears varac.5 and the small metal1 pads (met1.6). The licon.16 reports remain, so the drc check of signoff/nqc_divider_pair.toml still fails on them.
