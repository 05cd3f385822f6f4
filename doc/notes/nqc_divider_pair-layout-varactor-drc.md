# Divider pair layout: Magic's full rules on the fine-trim varactors

The fine trim uses the kit's sky130_fd_pr__cap_var_lvt, drawn by its own Magic generator. KLayout's deck passes the drawn pair, and Magic's full rules report one licon.16 error ("All taps must be contacted") on the channel of each of the 24 varactors.

## Cause

Magic's sky130A technology lists the varactor type among the n-type taps (allnactivetap) for licon.16, and the varactor's channel cannot carry a diffusion contact. The error appears on a varactor drawn by the generator alone in an empty cell, with no project geometry near it, and a diffusion contact painted against the channel does not remove it.

The generator also leaves the gate contact within 0.15 um of the n-well edge (varac.5), and its guard ring left no room for more well.

## Fix

The varactors are drawn without the generator's guard ring and with a gate contact on one side only, and the script extends the n-well 0.15 um past the gate poly. That clears varac.5 and the small metal1 pads (met1.6). The licon.16 reports remain, so the drc check of signoff/nqc_divider_pair.toml still fails on them, and its row in signoff/pending starts with 'tool:'.

## Stand-in

KLayout's sky130A deck has no licon.16 or varactor rule, so its clean result stands in for nothing. Two make targets take its place:

| Target | What it runs | Result on the pair as drawn |
|---|---|---|
| `make varactor-alone` | layout/varactor_alone.tcl: the kit's cap_var_lvt with its generator's defaults, alone in an empty cell, under Magic's full rules | 1 licon.16 ('All taps must be contacted'), 2 varac.5 and 6 met1.6; fails if licon.16 is not reported |
| `make varactor-taps` | scripts/varactor_taps.py on build/gds/nqc_divider_pair.gds: every varactor channel (tap under poly in an n-well) must have taps beside it, and every such tap at least one licon | 24 varactors, 48 taps, 360 licon; fails on a tap without licon, on a count other than 24, and on a missing or unreadable GDS |

The first shows that the report comes from the rule deck and not from the project's geometry, and the second checks what licon.16 is meant to check on the varactors' real taps.
