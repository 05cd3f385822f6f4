# Divider pair layout: unequal coarse plates and a heavy gate node

The first drawn pair placed each coarse bit's switch, inverter and plate resistors at one end of the row, with the MIM bank in two halves over the tank nodes. One plate of every bit then crossed the block to its capacitor (b9 ran 184.5 um against 36.5 um for a9), so the plates carried 27 to 54 fF of wiring and the p and n plates of a bit differed by 8.5 to 19.9 fF. The bank was no longer binary, since an off bit still coupled through its MIM in series with that wiring (doc/notes/nqc_divider_pair-coarse-bank-plate-wiring.md), and the off bits loaded i_p and i_n unequally. The injection input ran 194 um in from the left edge, and the gate-bias resistor sat at the far end of the row, so the gate node g carried 71.4 fF against a 5 fF estimate.

## Fix

The half cell is now drawn from the tank's axis outwards, and the left side is the exact mirror of the right: the script places each device of the left side flipped, at the mirror position of its partner. The tank nets s_p and s_n share one track, as do out_p and out_n and each bit's two plates (a9 and b9 to a6 and b6), so that a p net and its n net see the same neighbours.

| Part | Before | Now |
|---|---|---|
| coarse switches | at one end of the row | stacked on the axis, bit 9 lowest, each with a on the left and b on the right at mirror places |
| plate resistors | beside the switch | each under its own capacitor, mirrored |
| lower devices | two cells, 16 um apart | four half cells interdigitated across the axis, centroids 5 um apart |
| colpitts pfets | 68 um apart | 66 um apart, mirrored beside the lower devices |
| gate-bias resistor | far end of the row | beside the tail, next to the axis |
| coupling MIM | beside the bank | on the axis over the lower devices, g dropped straight to their gates |
| injection input | from the left edge, 194 um | from the top edge, straight up from the coupling MIM (the bottom edge for divider Q) |
| between I and Q | 3.5 um with nothing between the tank n-wells | a contacted substrate strip on vss |

The switch keeps its one differential device a bit, as in the schematic. Two other ways of putting a switch under each capacitor were drawn first and failed on the extracted pair:

| Attempt | Result |
|---|---|
| each plate switched to vss by its own switch, twice as wide | both dividers quenched at 4.0 GHz at tt (swing 0.2 mV at the end of the 90 ns run, divider bench, build/runs/pair_divider_tt) |
| two halves in series under the two capacitors, joined through a midpoint track (m9 to m6) | locked 3.85 to 4.15 GHz at tt (build/runs/pair_divider_tt2), but not at 4.0 GHz at ss (build/runs/pair_divider_ss) |

Each of them puts the on bits on the tank's common mode, where the injection sits: the switches to vss load it with the whole MIM, and the halves in series with the midpoint track, 44 to 71 fF over 100 to 190 um. A scratch deck of the 4.0 GHz point at ss and code 7 (90 ns at 10 ps, the pair with its coils and buffers) shows the cause. With the series halves divider I ran at 2.00061 GHz, unlocked, with 1.40 V peak to peak. The same netlist with the midpoints' wiring capacitors deleted locked with 1.81 V, as did the pair before this change (1.75 V) and the pair as now drawn (1.66 V). The Colpitts pfets and cascodes are mirrored and not interleaved, because interleaving them across the axis ran each tank node across the other half and raised it from 108 to 147 fF (first try of this layout).

Wiring capacitance from `make layout-caps` (signoff's Magic extraction, capacitance only, every capacitor on the net summed), in fF, divider I (divider Q is the same):

| Net | Before, p | Before, n | Now, p | Now, n |
|---|---|---|---|---|
| coarse plate 9 (a9, b9) | 35.8 | 53.9 | 48.9 | 47.7 |
| coarse plate 8 | 29.5 | 49.3 | 39.8 | 38.2 |
| coarse plate 7 | 42.9 | 27.1 | 32.6 | 32.6 |
| coarse plate 6 | 40.7 | 32.2 | 25.5 | 25.5 |
| tank node (i_p, i_n) | 108.0 | 109.8 | 110.5 | 110.1 |
| source node (s_p, s_n) | 108.3 | 108.1 | 129.3 | 129.9 |
| gate node g | 71.4 | | 64.3 | |
| injection input | 34.6 | | 11.6 | |

`make layout-caps` fails where a p and n pair differs by more than 2 fF, so the layout before this change fails it on all four plates in both dividers. Bits 7 and 6 are equal, since their one-finger switches are symmetric. The switches of bits 9 and 8 have an odd number of diffusion strips, and the source plate (a) takes one strip more than the drain plate (b), which leaves 1.2 and 1.6 fF. The plates still run from the axis to capacitors 55 to 95 um out, about as long as before on average. g is lower by 7 fF: of its 64.3 fF, 17.0 fF is to the tail node t and 14.8 fF to s_p and s_n, mostly the gate-to-source and gate-to-drain fringe of the interdigitated lower devices, 13.9 fF to vss and 9.6 fF to the injection input, the last being the coupling MIM's own edge. The source nodes gained 21 fF, from the interdigitated lower devices and their links across the axis.

## Effect on the divider

Divider bench at tt on the extracted pair, analog configuration (`signoff sim signoff/nqc_divider_pair.toml divider --corner tt --out build/runs/pair_divider_tt3`), against the pair before this change (doc/datasheet.md, CI run):

| Figure | Before | Now |
|---|---|---|
| Lowest and highest input locked, gap-free from 4.0 GHz | at most 3.85, at least 4.15 GHz | at most 3.85, at least 4.15 GHz |
| Free-running at coarse 8 (the VCO's band code), against 2.000 GHz | 1.9831 GHz, -0.84% | 2.0157 GHz, +0.79% |
| I-to-Q phase at 4.0 GHz | 269.87 deg | 269.93 deg |
| Differential output swing at 4.0 GHz, peak | 1.22 V | 1.19 V |
| Supply current of the pair | 3.50 mA | 3.50 mA |
| Off plates, mean level | 1.7955 to 1.7998 V | 1.7957 to 1.7996 V |
| Conductance of the off bank across i_p, i_n | 7.7 uS | 10.6 uS |
| Transient runs, simulated time, time points | 18, 892 ns, 73,222 | 18, 892 ns, 73,264 |
| CPU time | | 469 s |

Coarse map at fine 32, divider I and Q at two codes a run, from the same run:

| Code | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| GHz | 2.1100 | 2.0773 | 2.0547 | 2.0367 | 2.0157 | 1.9900 | 1.9624 | 1.9485 | 1.9313 | 1.9124 | 1.8978 | 1.8861 |

From code 8 to 9, the step that the model bench takes as the least significant bit, the divider moves 25.8 MHz (8.6 MHz before, 22.7 MHz on the schematic). The mean step over codes 6 to 10, which the model now fits, is 23.1 MHz. Single steps still range from 11.8 to 32.7 MHz over codes 4 to 15, because each off plate keeps 25 to 49 fF of wiring and its switch's junction, which takes a larger share of a small bit's MIM than of a large one's. The pair runs 1.6% faster at its band code than before at tt, still inside the plan's 1.5% of coarse tracking there. The fixed tank capacitors Mo_p and Mo_n (8 um) were sized against the earlier wiring and keep their size here.

The same bench at ss (`--corner ss --out build/runs/pair_divider_ss3`) also locks 3.85 to 4.15 GHz. At the band code 7 the pair runs -0.36% from 2.000 GHz (-0.22% before), I to Q is 269.79 deg, the swing is 0.83 V peak (0.87 V before) and the pair draws 3.16 mA, in 23 transient runs, 1,342 ns and 111,743 time points, for 640 CPU-s. At 4.12 and 4.15 GHz, with coarse 4, the dividers locked with only 0.29 and 0.15 V and 0.38 and 0.25 V peak to peak (I and Q), still growing at the decision, so the high end at ss has little to spare.

At ff (`--corner ff --out build/runs/pair_divider_ff3`) it locks 3.85 to 4.15 GHz as well, and at the band code 9 it runs +1.99% from 2.000 GHz (+1.15% before), beyond the plan's 1.5% of coarse tracking and just inside the outputs bench's 2%. I to Q is 269.96 deg, the swing 1.16 V peak (1.18 V before), the pair draws 3.56 mA and the off bank 13.9 uS, in 17 transient runs, 856 ns and 82,368 time points, for 608 CPU-s. The spread of the tracking error over the corners has grown from 2.0% to 2.4%, and recentring the pair for it (Mo) is left to the sizing of the tank.

## Injection input

A scratch AC deck of the pair alone at tt, with its coils, coarse 8 and fine 32 at the operating point, gives the injection input's capacitance at 4 GHz as 68.9 fF on the pair as now drawn and 95.3 fF on the pair before this change (95.7 fF in doc/notes/nqc_divider_pair-extracted-injection-load.md, 32.3 fF on the schematic). The rest of the difference to the schematic is the gate node's wiring behind the coupling MIM and the MIM's own edge. The VCO bench's stand-in for this load (a 7.13 um MIM, about 106 fF, in doc/notes/nqc_divider_pair-extracted-injection-load.md) was not changed here.
