# Divider pair: the VCO's injection quenched divider I at ss

On the extracted pair the loop bench's ten-cycle transistor run at ss counted 32.129 VCO cycles a reference cycle, and its REF-to-FB error ran away to tens of nanoseconds (`signoff run signoff/nilquadclock.toml` in the working tree). Its pre-run showed why: divider I followed the VCO at 4.001 GHz, but its differential swing fell from 0.112 V at the start to 0.060 V at 24 ns, and in the ten-cycle run on to 0.003 V by 60 ns, after which fb ran free. The divider bench at ss, with 0.5 V of injection through 100 ohm, had locked the same netlist over 3.85 to 4.15 GHz, and on the schematic the ten-cycle run at ss held.

## Cause

At ss (slow devices, 1.71 V, 105 C) the extracted pair has less loop gain than the schematic, because its Colpitts source nodes carry about 108 fF of wiring more each. The VCO's tank swings about 0.74 V a side at ss, more than the divider bench's drive, and the 4 GHz swing at the lower devices' gates takes the divider's tail current away for part of each cycle. What is left of its negative resistance no longer covers the tank's loss.

## Fix

Scratch copies of the pre-run deck, run for 60 ns from the same start:

| Change in the extracted netlist | Divider I swing at 0, 24 and 48 ns |
|---|---|
| none | 0.112, 0.060 and 0.018 V |
| half of each tail's fingers 10 um wide in place of 7.5 (tail 87.5 um) | 0.144, 0.481 and 0.582 V |
| coupling MIM 7 um square in place of 10 | 0.127, 0.051 and 0.012 V |

A weaker injection does not help, and a sixth more tail current does. The tail Mt is now 90 um in the schematic and the layout (10 fingers of 9 um).

## Status

With the 90 um tail the loop bench's ten-cycle run at ss holds (31.987 cycles a reference cycle, build/runs/loop_ss). The margin is still thin: in the CI run of the outputs bench, divider Q's swing fell from 1.0 V to about 0.1 V within 5 ns in ss samples 2, 3 and 4, while divider I held 0.8 V, and those runs stopped on an I-to-Q spacing near 138 degrees. The quench was open in signoff/pending (divider_quench) until the dividers were recentred on the VCO over the corners (doc/notes/nqc_divider_pair-tracking-gate-cap.md), after which no tt or ss run of the outputs bench quenched.

At the VCO's own swing through the tank's resistance, the divider bench's sustained-range runs showed the extracted pair quenching at ss even at its free-running frequency. The cause there was the lower devices' gate bias, and the gate-bias resistor Rc and the tail were changed for it (doc/notes/nqc_divider_pair-locking-margin.md). The outputs bench was not run again on the changed pair.
