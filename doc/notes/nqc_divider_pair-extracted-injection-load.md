# Divider pair: the drawn injection input slowed the VCO

With the extracted pair in the whole loop, the lock bench at tt stopped before its loop run: "lock point 1.870 V lies outside the pump's range" (build/runs/lock_tt, first try). Its two open-loop runs at band 8 gave 122.47 and 122.93 MHz of feedback at vctrl 0.85 and 1.05 V, so the VCO ran at about 3.92 GHz where the VCO bench gives 3.998 GHz at 0.9 V.

## Cause

The VCO bench stands in for each divider's injection input with a 40 fF MIM, close to the schematic pair's 32 fF. An AC run of the pair alone at tt, at its operating point with the coarse code 8, gives the input's capacitance at 4 GHz as 32.3 fF on the schematic and 95.7 fF on the extracted netlist. The injection port carries 35 fF of track, and the gate node g behind the 10 um coupling MIM carries 71 fF, which also lowers the share of the tank swing that reaches the lower devices' gates from about 0.83 to 0.64.

## Fix

The VCO's fixed MIM (XCFP, XCFN) went from 15.5 to 14.43 um square, and the VCO bench and the model bench's band runs load each tank node with a 7.13 um MIM (about 106 fF) in place of 4.4 um. The first cut, 14.6 um against a 96 fF stand-in from the AC run, put band 8 at 3.9866 GHz at 0.9 V in the model bench's run with the pair on the tank (build/runs/model_tt), 0.3% below the VCO bench, because the dividers load the tank more in oscillation than at rest. With 14.43 um the model bench finds band 8 for 4.0 GHz at tt again (lock point 0.917 V), and the VCO bench, with the stand-in changed by the same amount, gives the figures it gave before at every corner (3.9985 GHz at band 8 and 0.9 V at tt, 3.725 to 4.250 GHz at ss and 3.853 to 4.300 GHz at ff, `signoff run signoff/nilquadclock.toml` in the working tree).

Shorter injection tracks and the coupling MIM placed beside the lower devices would give back part of the locking range, and this is left for the next layout.
