# nqc_pfd

The phase-frequency detector is built from two TSPC-style flops with their data tied high, one clocked by ref and one by fb. Each flop has an arm node that precharges while its clock is low and a dynamic node (up_dyn, dn_dyn) that is pulled low on the rising clock edge while the flop is armed. A nor of the two dynamic nodes detects that up and dn are both high. Two inverters delay it into rst, which clears both arm nodes and so restores both dynamic nodes. An arm node stays low until its clock falls again, so a clock that is still high after reset cannot set its flop a second time.

Each dynamic node drives two output paths. The true output (up, dn) passes through an always-on pass gate and one inverter, and the complement (up_b, dn_b) passes through two inverters. The pass gate is sized to match the delay of the extra inverter. The last inverters (4/2 um) drive the pump switch gates.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ref | input | 125 MHz reference, CMOS levels |
| fb | input | 125 MHz feedback from the TSPC divider |
| up, up_b | output | high (low) while ref leads fb, and during reset |
| dn, dn_b | output | high (low) while fb leads ref, and during reset |

## Results

Figures from benches/pfd.sp with 20 fF on each output. Offsets are fb delayed from ref.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| Reset pulse, zero offset | 193 | 247 | 152 | ps |
| up minus dn width, zero offset | -0.9 | -1.3 | -0.5 | ps |
| up and dn widths, +50 ps | 232, 180 | 284, 232 | 192, 140 | ps |
| up and dn widths, -50 ps | 186, 241 | 236, 292 | 149, 202 | ps |
| up and dn widths, +1 ns | 1179, 175 | 1228, 223 | 1141, 138 | ps |
| up and dn widths, -1 ns | 193, 1197 | 245, 1252 | 153, 1156 | ps |
| Worst complement skew | 2.1 | 5.6 | 1.8 | ps |
| up and dn duty with fb at 120 MHz | 50.2, 2.2 | 50.7, 2.7 | 49.7, 1.7 | % |
| Supply current | 48 | 46 | 49 | uA |

The reset pulse is about 15 ps longer at zero offset than when one input leads, because the nor's two series pmos devices then turn on together. The change in up minus dn width is still monotonic through zero, so there is no dead zone. Above about 1 ns of offset, the lagging output's pulse also depends on which input arrives last (about 18 ps at tt), because the nor stack is not symmetric. This is far from the lock point and does not shift it.

## Integration

| Item | Value |
|---|---|
| Input capacitance, ref and fb | 2.5 to 3.6 fF each, depending on state |
| Clock to output (ref rising to up rising, 50%) | about 140 ps at tt |
| Output edges into 20 fF, 20 to 80% | about 56 ps rising, 43 ps falling at tt |
| Devices | 36 MOSFETs and one 2 fF wire estimate on rst |

The dynamic nodes xpfd.up_dyn and xpfd.dn_dyn must be set to vdd with .ic, and ref and fb must start low. The arm nodes then settle high in the operating point, and both outputs start low with both flops armed.
