# Coarse-trim plate resistors load the divider tank

Every coarse-trim plate of nqc_ilfd (a6..a9, b6..b9) now returns through a res_high_po of w 0.35 and l 21.54 to its bit's inverse (tb6..tb9), so an off plate sits at vdd and its switch's drain junctions stay reversed. The schematic's comment first gave the resistor as about 120 kOhm. In the kit it is 22.4 kOhm at tt (an operating point of the resistor alone at 1 V), because res_high_po has a sheet resistance near 320 ohm per square, not the 2 kOhm of res_xhigh_po. The plates' own reactance at 2 GHz is 0.5 to 2 kOhm, so the resistors are only 10 to 40 times larger and load the tank.

## Measured

The divider bench's plate run free-runs divider I with its bank off (code 0) and divider Q with its bank on (code 15), both at fine 32 and without injection, and takes the mean of each plate over whole periods. The loss is the power that flows from i_p and i_n into divider I's eight off plates, over the mean square of v(i_p) - v(i_n), taken over the same periods. The figures below are from the schematic at tt. The "before" column uses the pair as committed before the repair (a scratch copy under build/divider_cost/scratch, never committed) in the same deck.

| Figure | Before the repair | With the plate resistors |
|---|---|---|
| Off plates, mean level | -4.9 to -3.1 mV | 1.800 V |
| Off plates, lowest point of the swing | -0.43 V | 1.436 V |
| On plates, mean level | -6.4 mV | 0.0 mV |
| Conductance of the off bank across i_p, i_n | 3.7 uS | 77.9 uS |
| Differential swing of divider I at code 0, peak to peak | 1.872 V | 1.557 V |
| Supply current of the pair | 2.945 mA | 2.946 mA |

Before the repair an off plate floated near 0 V and swung to -0.43 V, so its drain junctions forward-biased on every negative peak, as the review expected. With the resistors every off plate stays above 1.43 V, so the repair does what it was meant to do. The resistors themselves, however, add about 78 uS across the tank, and divider I's swing at code 0 falls by 17%. The bench's 4.0 GHz swing falls from 0.907 to 0.800 V at tt and from 0.669 to 0.581 V at ss (both peak, against the runs in nqc_divider_pair-buffer-load.md).

## Fix

The plate resistors are now res_xhigh_po of the same w and l, about 2 kOhm per square, in the schematic and in layout/nqc_divider_pair.tcl, and LVS matches. The figures above were taken with res_high_po. The CI run of the divider bench prints the plate levels and the off bank's loss again with the xhigh parts (doc/datasheet.md). The VCO's band bank uses a res_high_po of the same length, and its loss has not been checked against this value.
