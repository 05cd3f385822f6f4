# Divider pair layout: unequal coarse plates and a heavy gate node

The first drawn pair placed each coarse bit's switch, inverter and plate resistors at one end of the row, with the MIM bank in two halves over the tank nodes. One plate of every bit then crossed the block to its capacitor (b9 ran 184.5 um against 36.5 um for a9), so the plates carried 27 to 54 fF of wiring and the p and n plates of a bit differed by 8.5 to 19.9 fF. The bank was no longer binary, since an off bit still coupled through its MIM in series with that wiring (doc/notes/nqc_divider_pair-coarse-bank-plate-wiring.md), and the off bits loaded i_p and i_n unequally. The injection input ran 194 um in from the left edge, and the gate-bias resistor sat at the far end of the row, so the gate node g carried 71.4 fF against a 5 fF estimate.

## Fix

The half cell is now drawn from the tank's axis outwards, and the left side is the exact mirror of the right: the script places each device of the left side flipped, at the mirror position of its partner. The tank nets s_p and s_n share one track, as do out_p and out_n and each bit's two plates (a9 and b9 to a6 and b6), so that a p net and its n net see the same neighbours.

| Part | Before | Now |
|---|---|---|
| coarse switch | one differential switch a bit, at one end of the row | two halves in series through a midpoint (m9 to m6), each under its own capacitor, twice as wide as the one switch |
| plate resistors | beside the switch | beside their own switch half |
| lower devices | two cells, 16 um apart | four half cells interdigitated across the axis (p n, tail, gate bias, tail, p n) |
| colpitts pfets | 68 um apart | 49 um apart, mirrored beside the lower devices |
| gate-bias resistor | far end of the row | on the axis, between the two halves of the tail |
| coupling MIM | beside the bank | on the axis over the lower devices, g dropped straight to their gates |
| injection input | from the left edge, 194 um | from the top edge, straight up from the coupling MIM (the bottom edge for divider Q) |
| between I and Q | 3.5 um with nothing between the tank n-wells | a contacted substrate strip on vss |

The switch halves keep their midpoint off vss. A first version split each switch into two switches to vss, and on the extracted pair both dividers quenched at 4 GHz in the divider bench at tt (swing 0.2 mV at the end of the 90 ns run, build/runs/pair_divider_tt): with each plate switched to vss, the on bits load the tank's common mode, where the injection sits, while the differential switch leaves it alone. The Colpitts pfets and cascodes are mirrored and not interleaved, because interleaving them across the axis ran each tank node across the other half and raised it from 108 to 147 fF, which moves the divider's frequency by several percent (first try of this layout).

Wiring capacitance from `make layout-caps` (signoff's Magic extraction, capacitance only, every capacitor on the net summed), in fF, divider I (divider Q is the same):

| Net | Before, p | Before, n | Now, p | Now, n |
|---|---|---|---|---|
| coarse plate 9 (a9, b9) | 35.8 | 53.9 | 31.1 | 31.1 |
| coarse plate 8 | 29.5 | 49.3 | 23.4 | 23.4 |
| coarse plate 7 | 42.9 | 27.1 | 19.3 | 19.3 |
| coarse plate 6 | 40.7 | 32.2 | 17.6 | 17.7 |
| tank node (i_p, i_n) | 108.0 | 109.8 | 112.8 | 112.6 |
| source node (s_p, s_n) | 108.3 | 108.1 | 127.0 | 127.4 |
| gate node g | 71.4 | | 59.2 | |
| injection input | 34.6 | | 11.6 | |

`make layout-caps` fails where a p and n pair differs by more than 2 fF, so the layout before this change fails it on all four plates in both dividers. The plates still carry 18 to 31 fF, most of it the MIM's own bottom plate and its metal2 drop across the routing channel to the switch. The midpoints carry 44 to 71 fF, which only the common mode sees. g is lower by 12 fF, less than moving the resistor alone gave (53.8 fF), because the interdigitated lower devices add gate-to-source and gate-to-drain fringe: of its 59.2 fF, 17.2 fF is to the tail node t, 14.5 fF to s_p and s_n, 15.0 fF to vss and 9.6 fF to the injection input, the last being the coupling MIM's own edge. The source nodes gained 19 fF, from the interdigitated lower devices and their links across the axis.

## Effect on the divider

Divider bench at tt on the extracted pair, analog configuration (`signoff sim signoff/nqc_divider_pair.toml divider --corner tt --out build/runs/pair_divider_tt2`):

| Figure | Before (datasheet, CI run) | Now |
|---|---|---|
| Lowest and highest input locked, gap-free from 4.0 GHz | at most 3.85, at least 4.15 GHz | at most 3.85, at least 4.15 GHz |
| Free-running at coarse 8 (the VCO's band code), against 2.000 GHz | 1.9831 GHz, -0.84% | 2.0302 GHz, +1.51% |
| I-to-Q phase at 4.0 GHz | 269.87 deg | 269.91 deg |
| Differential output swing at 4.0 GHz, peak | 1.22 V | 1.30 V |
| Supply current of the pair | 3.50 mA | 3.50 mA |
| Conductance of the off bank across i_p, i_n | 7.7 uS | 9.2 uS |
| Transient runs, simulated time, time points | 18, 892 ns, 73,222 | 26, 1,577 ns, 138,899 |
| CPU time | 577 to 697 s over the corners | 1,039 s |

Coarse map at fine 32, divider I, from the same run:

| Code | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| GHz | 2.1289 | 2.0977 | 2.0743 | 2.0302 | 2.0101 | 1.9849 | 1.9671 | 1.9401 | 1.9242 | 1.9049 | 1.8907 |

The least significant bit now moves the divider 20.1 MHz at code 8 (8.6 MHz before, 22.7 MHz on the schematic), falling to 14.2 MHz at code 15 as the tank's frequency falls. The bank is still not binary: the step from code 7 to 8, which switches bit 9 on and the three lower bits off, is 44.1 MHz, about two least significant bits, because each off plate still holds 18 to 31 fF of wiring and its switch's junction, which takes a larger share of a small bit's MIM than of a large one's. The mean step over codes 6 to 10, which the model fits, is 28.2 MHz.

Because the off plates now carry less wiring, the bank adds less capacitance at every code, and the pair runs 2.4% faster at its band code than before. The fixed tank capacitors Mo_p and Mo_n (8 um) were sized against the earlier wiring, and this change keeps their size. Centring the pair again at tt, as before, takes about 4.7% more tank capacitance, near 17 um of Mo, which the divider bench at every corner must confirm.
