# Crossings of the specification's ranges

The locked corners pair slow transistors with high R and C at 1.71 V and 105 C, and fast transistors with low R and C at 1.89 V and -40 C. The specification's ranges also allow combinations that those corners do not reach, and each block's bench is run once at four of them before the corners count as closed. The four crossings are corners of crossings/nilquadclock_crossings.toml, which includes the sign-off configuration, so the runs use the same benches, cells and models as CI. CI does not run them. `make crossings` reruns every run below into build/crossings/, the bias runs first, and fails if any run fails or misses a row.

| Corner | Transistors | Supply | Temperature | R and C | ibias |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high | 13.05 uA |
| ff_hot | ff | 1.71 V | 105 C | low | 31.28 uA |
| ss_rc_low | ss | 1.71 V | 105 C | low | 32.28 uA |
| ff_rc_high | ff | 1.89 V | -40 C | high | 13.24 uA |

The temperature crossings keep the passive corner that goes with each process in the locked corners. The passive crossings keep the supply and temperature of the locked corner of their process and swap R and C.

nqc_bias gives a current close to a proportional-to-absolute-temperature voltage over its res_high_po, so it moves with temperature and with the resistor corner. The block benches feed each block from a stand-in sink whose current is the parameter ibias (20 uA by default). Each crossing sets ibias to the current that the bias bench measures for nqc_bias there, so every block sees the bias that it would get on the chip. The PFD and TSPC benches have no bias input.

Every figure below comes from the schematic, simulated in ngspice 45 with the kit's models, one thread a run. None comes from the model or from an extracted layout. CPU time is the user and system time of the whole `signoff sim` command (ngspice and signoff) for one bench at one crossing.

## Summary

| Block | Bench | At the crossings |
|---|---|---|
| nqc_bias | bias | Starts and runs at all four. At ss_cold it settles 1.027 us after the end of the 10 us supply ramp, against the bench's 1 us (fails). |
| nqc_pfd | pfd | Works at all four. |
| nqc_vctrl_window | window | Works at all four. The thresholds follow vdd as at the locked corners. |
| nqc_output_buffer | buffer | Works at all four. Duty 48.87 to 50.80%. |
| nqc_quadrature_detector | detector | Works at all four. |
| nqc_feedback_divider, nqc_divider_dummy, nqc_prescaler | tspc | Work at all four. |
| nqc_vco | vco | Misses vco_fmin at ss_rc_low (3.965 GHz against at most 3.90 GHz), and Kvco there is 96.4 MHz/V, just above the plan's 80 MHz/V + 20%. |
| nqc_divider_pair | divider | Meets both span rows at all four. At the code that puts the VCO nearest 4.0 GHz it sits 3.2% (ss_cold) and 3.5% (ss_rc_low) below half the VCO's frequency, outside the plan's 2%. |
| nqc_charge_pump | charge_pump | Works at all four. Up/down mismatch is 3.99% at ss_rc_low, against the plan's 2%. Icp x R is 4.97 to 5.03 V at 1.71 V and 5.59 V at ff_rc_high, outside 5.3 V +-5%, while Icp x R / vdd stays within 1.3% of tt. |
| reference spur | pump | Runs at ss_rc_low only, where it gives -88.01 dBc at the VCO, within the spur row's -42 dBc. |
| whole loop | loop | Runs at ss_cold and ff_hot only. Stops at ss_cold in its block measurements (divider I not locked at band 12). Misses loop_initial_error, loop_wander, loop_count, loop_correction and loop_model at ff_hot. |

The failures are kept as rows of crossings/nilquadclock_crossings.toml (crossing_bias_start_slow, crossing_vco_kvco, crossing_pump_mismatch), besides the locked rows that every corner of that configuration inherits (vco_fmin at ss_rc_low, the loop rows at ss_cold). Their causes are in doc/notes/nqc_bias-slow-ramp-cold.md, doc/notes/nqc_vco-range-at-low-cap.md, doc/notes/nqc_divider_pair-coarse-slope-crossings.md and doc/notes/nqc_charge_pump-mismatch-ss-rc-low.md. No row holds the divider's offset at ss_rc_low, because no bench prints the offset at the code that the loop needs, and the loop bench was not run there.

## Bias (bench bias)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| Each of nine outputs | 13.05 uA | 31.28 uA | 32.28 uA | 13.24 uA | |
| Block supply current | 26.7 uA | 63.3 uA | 65.6 uA | 26.6 uA | |
| Output current with en low | 1.0e-5 uA | 9.8e-4 uA | 6.8e-4 uA | 1.2e-5 uA | |
| Within 10% after the 10 us ramp, from its start | 11.03 us (fails) | 8.35 us | 10.07 us | 8.28 us | 11 us (bench) |
| Within 10% after the 100 ns ramp | 0.32 us | 0.28 us | 0.33 us | 0.18 us | 1.1 us (bench) |

All nine outputs are equal to five digits at every crossing. At the locked corners the current stays between 19.9 and 20.5 uA because the resistor corner cancels the temperature, and at the crossings it spans 13.05 to 32.28 uA.

## PFD (bench pfd)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Plan |
|---|---|---|---|---|---|
| Reset pulse at zero offset | 249.9 ps | 190.1 ps | 247.4 ps | 152.3 ps | 150 to 250 ps |
| up minus dn width at zero offset | -1.18 ps | -0.86 ps | -1.30 ps | -0.53 ps | |
| up and dn widths, fb 50 ps late | 294, 243 ps | 224, 171 ps | 284, 232 ps | 192, 140 ps | |
| up and dn widths, fb 50 ps early | 243, 297 ps | 181, 236 ps | 236, 292 ps | 149, 202 ps | |
| Worst complement skew | 3.68 ps | 1.48 ps | 5.63 ps | 1.75 ps | |
| up and dn high with fb at 120 MHz | 50.8%, 2.9% | 50.1%, 2.1% | 50.7%, 2.7% | 49.7%, 1.7% | |
| Supply current | 44.1 uA | 47.5 uA | 46.1 uA | 48.9 uA | |

## vctrl window (bench window)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| vc_high set, cleared (wide 0) | 1.245, 1.206 V | 1.240, 1.209 V | 1.243, 1.211 V | 1.368, 1.330 V |
| vc_low set, cleared (wide 0) | 0.473, 0.512 V | 0.479, 0.509 V | 0.479, 0.508 V | 0.527, 0.565 V |
| vc_high set, cleared (wide 1) | 1.381, 1.312 V | 1.330, 1.300 V | 1.332, 1.300 V | 1.468, 1.432 V |
| vc_low set, cleared (wide 1) | 0.397, 0.431 V | 0.401, 0.427 V | 0.407, 0.435 V | 0.435, 0.467 V |
| Supply current | 42.5 uA | 105.1 uA | 90.3 uA | 65.0 uA |

The thresholds come from a vdd divider, so they scale with the supply. The same bench at the locked corners (`signoff sim signoff/nilquadclock.toml window --corner ss,ff`) gives 1.240 and 1.326 V for vc_high set (wide 0 and 1) at ss, and 1.368 and 1.471 V at ff. The one departure is vc_high in wide mode at ss_cold, which sets 55 mV above its ss value and keeps 69 mV of hysteresis against 30 to 36 mV at the other crossings.

## Output buffer (bench buffer)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| Duty cycle, sel 0 | 48.87% | 50.12% | 50.51% | 49.52% | 48 to 52% |
| Duty cycle, sel 1 | 49.39% | 50.38% | 50.80% | 49.90% | 48 to 52% |
| Duty cycle at 0.25 V peak input | 48.91% | 50.34% | 50.46% | 49.74% | |
| Input crossing to output, sel 0 | 281 ps | 191 ps | 241 ps | 167 ps | |
| Output rise and fall, 10 to 90% | 115 and 71 ps | 88 and 81 ps | 105 and 87 ps | 76 and 50 ps | |
| Supply current with its 160 fF load | 1.53 mA | 2.02 mA | 1.86 mA | 1.72 mA | |

The specification's duty row is judged on the outputs bench. The buffer bench drives the buffer as the divider does and loads it as the outputs are loaded, so it is the nearest figure here. With the tail fed a fixed 20 uA instead (`--at ibias=20e-6`), the same bench gives 49.45% at ss_cold and 50.18% at ff_hot. The buffer failed at ss_cold and ff_hot before its first inverter and tail were enlarged for matching (doc/notes/nqc_output_buffer-mismatch.md), and the rows crossing_buffer_duty_sel0 and crossing_buffer_duty_sel1 stay as a check.

## Quadrature detector (bench detector)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| qerr at 88 and 92 degrees, chop 0 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| qerr at 88 and 92 degrees, chop 1 | 1, 0 | 1, 0 | 1, 0 | 1, 0 |
| Averaged difference per degree | 48.2 mV | 24.2 mV | 43.4 mV | 24.3 mV |
| Averaged difference at 90 degrees | -1.26 mV | 1.09 mV | 1.84 mV | 5.83 mV |
| Null shift with ck_i at 51% duty | 0.25 deg | 0.15 deg | 0.16 deg | -0.06 deg |
| order with Q lagging and leading | 0, 1 | 0, 1 | 0, 1 | 0, 1 |
| Supply current | 0.80 mA | 0.96 mA | 0.89 mA | 0.98 mA |

## TSPC dividers (bench tspc)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Feedback divider ratio at 2.0 GHz | 16 | 16 | 16 | 16 |
| Prescaler ratio at 125 MHz | 4 | 4 | 4 | 4 |
| Input load, divider and dummy | 4.05 and 4.05 fF | 4.41 and 4.42 fF | 4.24 and 4.24 fF | 4.31 and 4.31 fF |
| ck_i to fb delay | 647 ps | 405 ps | 642 ps | 351 ps |
| Highest input frequency found | 4.5 GHz | at least 7.0 GHz | 5.0 GHz | at least 7.0 GHz |
| Supply current | 68 uA | 72 uA | 73 uA | 74 uA |

## VCO (bench vco)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| Lowest frequency, any band, vctrl 0.4 to 1.4 V | 3.854 GHz | 3.825 GHz | 3.965 GHz (fails) | 3.749 GHz | at most 3.90 GHz |
| Highest frequency | 4.401 GHz | 4.294 GHz | 4.454 GHz | 4.284 GHz | at least 4.10 GHz |
| Least band overlap, share of the step | 89.3% | 238.3% | 179.4% | 119.5% | at least 30% |
| Largest band step | 38.9 MHz | 28.0 MHz | 30.3 MHz | 37.6 MHz | at most 40 MHz (plan) |
| Kvco at band 8, 0.8 to 1.0 V | 78.8 MHz/V | 91.8 MHz/V | 96.4 MHz/V (fails) | 67.5 MHz/V | 64 to 96 MHz/V (plan) |
| Band 8 at vctrl 0.9 V | 4.097 GHz | 4.024 GHz | 4.178 GHz | 3.982 GHz | |
| Least single-ended tank swing | 0.66 V | 0.79 V | 0.78 V | 0.62 V | |
| Supply current at band 8 | 2.95 mA | 4.95 mA | 3.99 mA | 3.09 mA | |

The tail follows the bias current, so the core current falls from 4.3 mA at tt to 2.95 mA at ss_cold. The VCO still starts and covers 3.90 to 4.10 GHz there. At ss_rc_low every band sits higher, because the MIM capacitors of the bank and of the varactor coupling are at their low corner, and the lowest band reaches only 3.965 GHz. The locked ff corner has the same low capacitors with fast devices at -40 C and 1.89 V, and reaches 3.852 GHz. The same crossing with ibias at 20 uA gives 3.983 GHz (`signoff sim crossings/nilquadclock_crossings.toml vco --corner ss_rc_low --at ibias=20e-6`), so the miss comes from the capacitors and not from the bias.

## Divider pair (bench divider)

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Limit |
|---|---|---|---|---|---|
| Lowest input locked with some trim code, gap-free from 4.0 GHz | 3.70 GHz | 3.82 GHz | 3.79 GHz | 3.70 GHz | at most 3.86 GHz |
| Highest input locked | at least 4.30 GHz | at least 4.30 GHz | at least 4.30 GHz | at least 4.30 GHz | at least 4.14 GHz |
| Free-running at coarse 8, fine 32 | 2.0187 GHz | 2.0344 GHz | 2.0530 GHz | 1.9745 GHz | |
| Offset from the VCO's half frequency at band 8, vctrl 0.9 V | -1.45% | +1.11% | -1.73% | -0.82% | 2% (plan) |
| Code that puts the VCO's band centre nearest 4.0 GHz | 11 | 9 | 15 | 7 | |
| Offset from the VCO's half frequency at that code | -3.2% (fails) | +0.7% | -3.5% (fails) | -0.6% | 2% (plan) |
| I-to-Q phase at 4.0 GHz, equal codes | 89.9 deg | 89.9 deg | 269.9 deg | 270.0 deg | |
| Differential output swing, peak | 0.56 V | 0.66 V | 0.92 V | 0.64 V | |
| Supply current | 2.10 mA | 3.38 mA | 3.45 mA | 2.04 mA | |

Each offset compares the divider bench's free-running frequency (fine 32) with half the vco bench's frequency at the same crossing, at band 8 and vctrl 0.9 V, or at the band's centre (the mean of its frequencies at 0.4 and 1.4 V) for the code nearest 4.0 GHz. The divider's coarse step is about 1.4% a code at ss_cold against the VCO's 0.8%, so the two drift apart away from code 8. The sweep stops at 4.30 GHz, so the high end may be higher. The I-to-Q phase lands on 90 or 270 degrees depending on which edge each divider locks to, and iq_swap corrects the order.

## Charge pump (bench charge_pump)

The runs used spice/nqc_charge_pump.spice as it stood at 05:02 UTC, during the pump's redesign, with its bench's mirror fed ibias.

| Figure | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Plan |
|---|---|---|---|---|---|
| Icp at vctrl 0.9 V | 343.8 uA | 424.1 uA | 429.7 uA | 380.2 uA | about 400 uA |
| Filter resistance | 14.46 kOhm | 11.85 kOhm | 11.66 kOhm | 14.69 kOhm | |
| Icp x R | 4.97 V (fails) | 5.02 V (fails) | 5.01 V (fails) | 5.59 V (fails) | 5.3 V +-5% |
| Icp x R / vdd | 2.908 | 2.938 | 2.931 | 2.956 | |
| Up/down mismatch, vctrl 0.4 to 1.4 V | 0.61% | 1.25% | 3.99% (fails) | 0.36% | under 2% |
| Up and down current at vctrl 1.4 V | 329.9, 330.4 uA | 386.9, 391.7 uA | 375.5, 390.7 uA | 376.9, 378.2 uA | |
| Leakage into vctrl with en low | 0.014 uA | 0.040 uA | 0.004 uA | 0.014 uA | |
| vctrl step from a 200 ps up and down pulse pair | 241 uV | 376 uV | -5 uV | -229 uV | |
| Idle node against vctrl | -4.08 mV | -0.04 mV | -2.73 mV | 0.33 mV | |
| Supply current, idle | 0.62 mA | 0.92 mA | 0.93 mA | 0.68 mA | |

Icp follows vdd over a res_high_po matched to the filter resistor, so Icp x R follows the supply. The 5% budget on Icp x R holds for Icp x R / vdd, which is 2.945 at tt, but not for Icp x R itself at 1.71 V or 1.89 V. The mismatch at ss_rc_low is described in doc/notes/nqc_charge_pump-mismatch-ss-rc-low.md.

## Reference spur (bench pump)

The pump bench (benches/pump.py, described in the datasheet's section on the reference spur) ran at ss_rc_low only, the crossing where the charge pump bench found 3.99% of up/down mismatch, with `make crossing.pump.ss_rc_low` (build/crossings/pump.ss_rc_low). It holds nqc_bias itself, so it reads no ibias. The locked spur row judges it there as at the corners. The ss column is the locked corner's run (build/runs/pump3_ss).

| Figure | ss_rc_low | ss | Limit |
|---|---|---|---|
| Band and lock point, VCO with the stand-in load | 15, 0.927 V | 6, 0.819 V | |
| Kvco at the lock point | 84.6 MHz/V | 82.3 MHz/V | |
| PFD and pump without the VCO, net charge a comparison with ref and fb aligned | +1.46 fC | +1.28 fC | |
| Static offset with the VCO on vctrl | -5.14 ps | -5.75 ps | |
| Ripple at 125 MHz | 117.5 uV | 68.0 uV | |
| Spur at the VCO, worst harmonic | -88.01 dBc (125 MHz) | -92.99 dBc (125 MHz) | at most -42 dBc |
| Spur at the 2 GHz outputs | -94.03 dBc | -99.01 dBc | |
| 8 GHz ripple on vctrl, peak to peak | 23.80 mV | 18.50 mV | |

The VCO runs high at ss_rc_low (doc/notes/nqc_vco-range-at-low-cap.md), so the band nearest 4.0 GHz at mid-supply is the last, 15, where it locks at 0.927 V. The first pair of open-loop runs, centred at 1.007 V with the plan's 80 MHz/V, put the lock point outside itself, and a second pair around 0.924 V gave it. The 3.99% mismatch was read at vctrl 1.4 V on the pump during its redesign (doc/notes/nqc_charge_pump-mismatch-ss-rc-low.md). At this lock point the PFD and pump with the VCO on vctrl balance 5.1 ps from zero, and the spur stays 46 dB inside the row. The bench took two ripple runs to bring the net charge within 0.2 fC.

## Whole loop (bench loop)

The loop bench (benches/loop.py) runs every block on transistors with nqc_bias itself feeding them, so it needs no ibias. It ran at the two temperature crossings only, as the specification's ten-cycle transistor loop does. Both runs used the charge pump that stood in spice/nqc_charge_pump.spice at the time, before its redesign was finished, so both must be repeated with the final pump.

At ss_cold the bench stops before its loop runs. Its VCO measurements put band 8 at 4.10 GHz, the band search picks band 12, and in the run of the VCO with the divider pair at that code divider I does not lock ("divider I is not locked to the VCO at 37 ns"). The cause is the divider's coarse tracking at that code (doc/notes/nqc_divider_pair-coarse-slope-crossings.md), so every loop row is unmeasured there.

| Figure | ff_hot | Limit |
|---|---|---|
| Band and lock point | band 8, vctrl 0.768 V | |
| Kvco at the lock point | 75.6 MHz/V | |
| Settling run, phase error at the start | 4.76 ps (fails) | at least 50 ps |
| Settling run, peak to peak over the last 8 cycles | 25.8 ps (fails) | at most 10 ps |
| Settling run, mean magnitude over the last 8 cycles | 43.7 ps | at most 50 ps |
| Model against the settling run | 969% (fails) | at most 20% |
| Transistor run, VCO cycles per reference cycle | 32.434 (fails) | 31.9 to 32.1 |
| Transistor run, correction of the right sign | 0 (fails) | 1 |
| Pump current at the lock point | 424.6 uA | |

In the ten-cycle transistor run at ff_hot the first pair's error is 17.8 ps, and from the second pair on the reference and feedback edges lie whole reference periods apart (-7981 ps, then between -16 and +12 ns), and the bench counts 32.434 VCO cycles a reference cycle. The first pump pulse also moves vctrl by 63.9 mV. This run does not show whether the loop, the pump under redesign or the bench's own start state is at fault.

## CPU time

| Bench | ss_cold | ff_hot | ss_rc_low | ff_rc_high | Total |
|---|---|---|---|---|---|
| bias | 9.2 s | 8.8 s | 9.0 s | 8.3 s | 35 s |
| pfd | 25.2 s | 26.7 s | 25.7 s | 26.9 s | 105 s |
| window | 3.0 s | 2.9 s | 3.3 s | 3.2 s | 12 s |
| buffer | 3.4 s | 3.7 s | 3.2 s | 3.7 s | 14 s |
| detector | 1007 s | 1067 s | 1081 s | 1184 s | 4339 s |
| tspc | 52.9 s | 83.3 s | 61.2 s | 79.0 s | 276 s |
| vco | 301 s | 288 s | 327 s | 340 s | 1256 s |
| divider | 857 s | 744 s | 898 s | 962 s | 3461 s |
| charge_pump | 81.6 s | 83.1 s | 76.3 s | 74.5 s | 316 s |
| loop | 169 s | 1377 s | not run | not run | 1546 s |
| pump | not run | not run | 242 s | not run | 242 s |
| All | | | | | 11601 s (193 minutes) |
