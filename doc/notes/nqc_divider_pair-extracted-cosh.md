# Divider pair: cap_var_lvt's cosh message voids extracted runs

The divider bench on the extracted pair printed "Error: 1166.03 out of range for cosh" from one varactor (b.xpair.x253.bcg) at the start of every transient's operating point, then went on with gmin stepping and finished. signoff voids a deck run on any ngspice error, so neither lock row was measured (divider bench at tt, first extracted layout).

## Cause

The first Newton step of the operating point, from all nodes at zero, passes a large argument to the kit model's cosh. Which varactor meets it depends on the order of the devices, so the schematic netlist runs clean and Magic's netlist does not.

## Fix

signoff/nqc_divider_pair.toml sets `options = "noopiter"`, which starts the operating point with gmin stepping. A bare operating-point deck built from the failing run printed the message once without the option and not at all with it, and the tt and ss runs of `signoff run signoff/nqc_divider_pair.toml` printed none. The ff run still printed it once ("2899.33 out of range for cosh") and was voided, so this is not mended at ff. signoff/nilquadclock.toml has no such option, and its divider bench at tt on the extracted pair prints the message as well.
