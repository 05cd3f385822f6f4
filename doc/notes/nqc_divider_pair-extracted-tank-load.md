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

The schematic row is `signoff sim signoff/nqc_divider_pair.toml divider --corner tt --schematic`, the first two extracted rows are the same command without `--schematic` on each layout, and the last is the tt run of `signoff run signoff/nqc_divider_pair.toml`. The trim cannot take back the rest, which is about 16% of a node's capacitance. Recentring needs less fixed tank capacitance (Mo_p and Mo_n) or smaller Colpitts devices, which changes how the divider follows the VCO over corners, so it is left open.
