# Divider pair: the extracted tank runs slow

The dividers were centred on their schematic, which carried 10 fF of estimated wire on each tank node. On the first extracted layout they free-ran at 1.767 GHz at band 8 and tt against 2.008 GHz for the schematic, 12% slow, and even the lowest coarse code reached only 1.877 GHz.

## Cause

Capacitance summed from build/extracted/nqc_divider_pair.spice (Magic, capacitance only), per tank node of divider I:

| Layout | i_p total | to vss | to s_p | to i_n | s_p total |
|---|---|---|---|---|---|
| pairs interleaved a b b a, separate tank tracks | 169 fF | 55 fF | 39 fF | 21 fF | 194 fF |
| halves mirrored, tank nets on the lowest shared tracks | 109 fF | 43 fF | 31 fF | 0 | 108 fF |

About 31 fF of the load to vss is the n-well of the Colpitts pfets (Mc_p, Mc_n), whose bodies sit on the tank nodes (about 250 um2 of well at 0.12 fF/um2). The coupling to s_p is mostly the poly-to-contact fringe inside those 210 um devices. Neither depends on the routing. The interleaved placement spread every tank net over the whole row, ran out_p beside out_n for about 140 um and took each drop across the whole channel.

## Fix

The halves now mirror about the tail, so out_p and out_n (and s_p and s_n) share one track row each without overlapping, at the bottom of the channel. The output MIM XCl_p and XCl_n shrank from 3.873 um square (about 30 fF) to the kit's smallest, 2 um square.

Free-running frequency at band 8 and tt, divider bench, fine code 32:

| Netlist | Cl | Divider I | Error against 2.000 GHz |
|---|---|---|---|
| schematic, no wire estimates | 3.873 um | 2.00793 GHz | +0.40% |
| extracted, interleaved | 3.873 um | 1.76681 GHz | -11.66% |
| extracted, mirrored | 3.873 um | 1.85209 GHz | -7.40% |
| extracted, mirrored | 2 um | 1.87511 GHz | -6.24% |

The schematic row is `signoff sim signoff/nqc_divider_pair.toml divider --corner tt --schematic`, the first two extracted rows are the same command without `--schematic` on each layout, and the last is the tt run of `signoff run signoff/nqc_divider_pair.toml`. The trim cannot take back the rest, which is about 16% of a node's capacitance.

## Recentring

The output MIM went back to 3.873 um, and the fixed tank capacitors Mo_p and Mo_n shrank instead. Their 34 um of gate (about 140 fF a node) was the one part of the tank that the drawn pair's wiring could replace. The MIM bank and the wiring move with the corners while the gate capacitance hardly does, so the width was chosen from the spread over the corners rather than from tt alone.

Free-running frequency of divider I on the extracted netlist at the VCO's band code for 4.0 GHz (8, 6 and 9) and fine code 32, from a short deck of the pair with its coils and four buffers into 160 fF and no wire estimates outside the pair (36 ns at 5 ps, 20 periods counted from 24 ns). Mo's width in the first rows was changed in the extracted netlist of the 34 um layout, and the last row is the redrawn pair.

| Mo_p, Mo_n | tt | ss | ff |
|---|---|---|---|
| 34 um (layout as drawn) | 1.8565 GHz | 1.8799 GHz | 1.8911 GHz |
| 6 um | 1.9874 GHz | 2.0119 GHz | 2.0310 GHz |
| 8 um | 1.9770 GHz | 2.0014 GHz | 2.0198 GHz |
| 0 | 2.0179 GHz | 2.0428 GHz | 2.0635 GHz |
| 8 um, redrawn | 1.9781 GHz | 2.0026 GHz | 2.0210 GHz |

At 8 um the pair sits 1.1% below the VCO's half frequency at tt, 0.1% above at ss and 1.1% above at ff, against the plan's 2% for coarse tracking. Without Mo the spread over the corners grows from 1.5% (schematic) to 2.3%, because a larger share of the tank is then MIM and wiring. The schematic alone now free-runs at 2.1731 GHz at tt in the same deck, about 9% fast, and both configurations simulate the extracted pair.
