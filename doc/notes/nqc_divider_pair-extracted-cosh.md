# Divider pair: cap_var_lvt's cosh message voids extracted runs

The divider bench on the extracted pair printed "Error: 1166.03 out of range for cosh" from one varactor (b.xpair.x253.bcg) at the start of every transient's operating point, then went on with gmin stepping and finished. signoff voids a deck run on any ngspice error, so neither lock row was measured (divider bench at tt, first extracted layout).

## Cause

The first Newton step of the operating point, from all nodes at zero, passes a large argument to the kit model's cosh. Which varactor meets it depends on the order of the devices, so the schematic netlist runs clean and Magic's netlist does not.

## Fix

signoff/nqc_divider_pair.toml first set `options = "noopiter"`, which starts the operating point with gmin stepping. A bare operating-point deck built from the failing run printed the message once without the option and not at all with it, and the tt and ss runs of `signoff run signoff/nqc_divider_pair.toml` printed none, but the ff run still printed it once ("2899.33 out of range for cosh") and was voided.

With the pair recentred (Mo_p and Mo_n at 8 um) the divider bench at ff printed it again with the option in the deck, this time inside dynamic gmin stepping at the third transient ("719.424 out of range for cosh", build/runs/pair_divider_ff). The deck now sets `noopiter gminsteps=0`, so every operating point starts with source stepping, where the node voltages grow from zero with the supplies. A copy of that ff run with this option alone changed ran every transient's operating point by source stepping and printed no cosh message. The option sits in benches/divider.sp, so it holds in both configurations. The lock, loop, model and outputs benches check their own logs and pass over this one message, as the operating point still solves.
