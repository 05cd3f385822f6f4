# nilquadclock datasheet

nilquadclock generates four 2.0 GHz clocks (ck_i, ck_q, ck_ib, ck_qb) in SKY130 at 1.8 V for a four-way time-interleaved ADC that samples on their rising edges. A 125 MHz integer-N charge-pump PLL locks a 4.0 GHz LC VCO (N = 32). The VCO's tank nodes drive two superharmonic injection-locked dividers in antiphase, so their 2.0 GHz outputs fall in quadrature. Each divider is a differential cascode Colpitts oscillator injected at the gates of its lower devices. CML-to-CMOS buffers drive the four outputs into 150 fF each.

Every figure below comes from the schematic (no block is drawn yet), simulated in ngspice 45 with the kit's models, junction areas on every MOSFET and estimated wire loads. No figure here comes from the model or from an extracted layout, and no random jitter is given, because the noise budget is not built yet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.8 V +-5% (1.71 to 1.89 V) |
| Temperature | -40 to 105 C |
| Reference | 125 MHz CMOS |
| Output load | 150 fF on each of the four outputs |
| Corners | tt (1.8 V, 27 C), ss (1.71 V, 105 C, high R and C), ff (1.89 V, -40 C, low R and C) |

## Pins of nqc_top

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ref | input | 125 MHz reference |
| en | input | enables bias, pump, VCO and dividers |
| hold | input | presets vctrl to mid-supply and stops the pump |
| chop | input | swaps the quadrature comparator's inputs |
| iq_swap | input | inverts the Q pair in its output buffers |
| wide | input | moves the vctrl window from 0.5 and 1.3 V to 0.4 and 1.4 V (set in lock) |
| band3..band0 | input | VCO band, higher code is lower frequency |
| trim_i9..trim_i0, trim_q9..trim_q0 | input | divider trims, 4 coarse bits (tracking the band) and 6 fine bits |
| ck_i, ck_ib, ck_q, ck_qb | output | 2.0 GHz clocks |
| fb | output | feedback clock, ck_i / 16 |
| fb4, clk | output | fb / 4 and ref / 4 for the control logic |
| vctrl | analog | VCO control voltage |
| vc_low, vc_high | output | vctrl below the low or above the high window threshold |
| qerr, order | output | quadrature comparator decision and the I/Q order sample |

## Whole loop at tt

The whole loop runs on transistors at tt in the lock bench (benches/lock.py, `make lock`), with the codes that a calibration would load given as DC levels: band 8, coarse trims 8, fine trims 32, iq_swap 0 and wide 1. The bench first finds the lock point as the band search and acquire would. Two open-loop runs hold vctrl at 0.85 and 1.05 V and measure the feedback frequency, and vctrl and the filter's C1 start at the interpolated voltage for exactly 125 MHz. A third run at that voltage gives the feedback edges with the reference held low. The first feedback edge comes late while the oscillators start, so the reference's first edge is placed 70 ps ahead of the steady edge train that the later edges give. The reference enters through 50 ohm with 50 ps edges, and each output drives 150 fF.

| Figure | Value | Limit |
|---|---|---|
| Lock point found (vctrl) | 0.980 V | 0.4 to 1.4 V |
| Kvco from the two open-loop runs | 84.7 MHz/V | |
| Start-up shift of the first feedback edge | 73.7 ps | |
| Phase error at the start, against the steady edge train | 69.5 ps | at least 50 ps |
| Phase error at the first edge pair | 143.2 ps | |
| Reference cycles | 41 | at least 40 |
| REF-to-FB error, peak to peak over the last 8 cycles | 7.9 ps | at most 10 ps |
| REF-to-FB error, mean magnitude over the last 8 cycles | 10.0 ps | at most 50 ps |
| Supply power over the last 8 cycles | 25.7 mW | at most 40 mW |

| Run record | Value |
|---|---|
| MOSFETs | 563 |
| Simulated time, loop run | 323 ns, plus 2 x 48 ns open-loop and 34 ns start runs |
| Integration | trap, 5 ps maximum step |
| Time points, loop run | 65,066 |
| CPU time, all four runs | 1,200 s |

The phase error settles within about 60 ns and then rings at about 6 MHz, decaying by about half each period (doc/plots/lock_tt.png). The linear loop from the block figures (Icp = 402 uA, R = 13.2 kOhm, C1 = 27.4 pF, Kvco = 84.7 MHz/V, N = 32) has a damping factor near 1.1 and a unity-gain frequency near 2.2 MHz, so it does not predict this ringing, and its cause is not found yet. vctrl also carries about 50 mV peak to peak of ripple at twice the VCO frequency, which comes back from the tank through the varactor wells. Both are listed in signoff/pending.

The behavioural variant of the same bench (`signoff sim signoff/nilquadclock.toml loop_behavioural --corner tt`) replaces the VCO, the dividers and their coils with model/nqc_oscillator_bhv.spice (4.0 GHz at 0.9 V, 80 MHz/V, 38 MHz band step) and keeps every other block on transistors. It finds its lock point at 0.900 V, starts 69.8 ps from the edge train and ends at 5.6 ps peak to peak and 2.1 ps mean over the last 8 cycles, in 540 s of CPU for 322 ns. It rings at the same 6 MHz as the transistor loop, so the ringing does not come from the oscillator or the dividers.

## Blocks

Each block is one SPICE subcircuit in spice/ with a bench of its own in benches/, run by `signoff sim signoff/nilquadclock.toml BENCH --corner CORNER`. The figures are from those runs, on the schematic.

| Cell | MOSFETs | Other kit devices | Supply current at tt |
|---|---|---|---|
| nqc_bias | 22 | 1 res_high_po | 40 uA (nine 20 uA outputs) |
| nqc_pfd | 36 | | 48 uA |
| nqc_charge_pump | 70 | 5 res_high_po, 3 MIM | 0.71 mA |
| nqc_loop_filter | | 1 res_high_po (13.2 kOhm), 16 MIM (27.4 and 1.40 pF) | |
| nqc_vctrl_window | 27 | 8 res_high_po | 71 uA |
| nqc_vco | 19 | 26 varactors, 16 MIM, 18 res_high_po | 4.34 mA |
| nqc_divider_pair | 37, twelve of them MOS capacitors | 24 varactors, 22 MIM, 9 res_high_po | 2.99 mA |
| nqc_output_buffer (each of four) | 20 | 3 res_high_po, 1 MIM | 1.23 mA with its 160 fF load |
| nqc_feedback_divider | 38 | | 43 uA |
| nqc_divider_dummy (three) | 13 | | 27 uA each |
| nqc_prescaler (two) | 22 | | 3.3 uA each |
| nqc_quadrature_detector | 151 | 4 res_high_po, 4 MIM | 0.94 mA |

### VCO (bench vco)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency, any band, vctrl 0.4 to 1.4 V | 3.788 GHz | 3.726 GHz | 3.852 GHz | at most 3.90 GHz |
| Highest frequency | 4.281 GHz | 4.251 GHz | 4.299 GHz | at least 4.10 GHz |
| Least band overlap, share of the step | 172.8% | 108.6% | 215.4% | at least 30% |
| Largest band step | 32.3 MHz | 36.5 MHz | 28.1 MHz | at most 40 MHz (plan) |
| Kvco at band 8, 0.8 to 1.0 V | 81.7 MHz/V | 78.2 MHz/V | 74.1 MHz/V | 80 MHz/V +-20% (plan) |
| Band 8 at vctrl 0.9 V | 3.998 GHz | 3.955 GHz | 4.044 GHz | |
| Least single-ended tank swing | 0.78 V | 0.70 V | 0.80 V | |

The bench loads each tank node with 40 fF as an estimate of the divider's injection input. The varactor range is 2.1 to 2.8 band steps at tt, and Kvco at band 8 stays within -14% and +7% of its lock-point value over vctrl 0.5 to 1.3 V. 

### Divider pair (bench divider)

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest input locked with some trim code, gap-free from 4.0 GHz | 3.70 GHz | 3.73 GHz | 3.85 GHz | at most 3.86 GHz |
| Highest input locked | at least 4.30 GHz | at least 4.30 GHz | at least 4.30 GHz | at least 4.14 GHz |
| Free-running at coarse 8, fine 32 | 2.0132 GHz | 1.9812 GHz | 2.0655 GHz | |
| Offset from the VCO's half frequency at band 8, vctrl 0.9 V | +0.7% | +0.2% | +2.2% | 2% coarse tracking (plan) |
| I-to-Q phase at 4.0 GHz, equal codes | 269.9 deg | 269.9 deg | 270.0 deg | |
| Differential output swing, peak | 0.88 V | 0.62 V | 0.87 V | |

The bench drives both injection ports with antiphase 0.5 V sinusoids through 100 ohm and loads each output with 30 fF as the buffer's input. The sweep stops at 4.30 GHz, so the high end may be higher. The Colpitts and fixed tank capacitors are MOS gate capacitors, so the dividers move with the VCO over corners. ff still sits 2.2% above the VCO's half frequency, just outside the 2% tracking budget, and the outputs bench that will judge that at the chip's own codes is not built yet.

### Output buffer (bench buffer)

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty cycle, sel 0 | 49.76% | 50.76% | 50.09% |
| Duty cycle, sel 1 | 49.80% | 50.84% | 50.14% |
| Duty cycle at 0.25 V peak input | 50.28% | 51.39% | 50.45% |
| Input crossing to output, sel 0 | 290 ps | 349 ps | 225 ps |
| Output rise and fall, 10 to 90% | 94 and 72 ps | 111 and 92 ps | 79 and 54 ps |

Each input's gate sits on a divider tank node whose common mode is vdd, so it sees up to about vdd + 0.6 V. No mismatch sample has been run on the buffer.

### PFD (bench pfd)

| Figure | tt | ss | ff |
|---|---|---|---|
| Reset pulse at zero offset | 193 ps | 247 ps | 152 ps |
| up minus dn width at zero offset | -0.9 ps | -1.3 ps | -0.5 ps |
| Worst complement skew | 2.1 ps | 5.6 ps | 1.8 ps |

With fb at 120 MHz, up is high 50% of the time against 2% for dn at tt.

### Charge pump (bench charge_pump)

| Figure | tt | ss | ff |
|---|---|---|---|
| Icp at vctrl 0.9 V | 402 uA | 324 uA | 506 uA |
| Icp x R | 5.30 V | 5.05 V | 5.57 V |
| Icp x R / vdd | 2.945 | 2.952 | 2.945 |
| Up/down mismatch, vctrl 0.4 to 1.4 V | 0.49% | 1.93% | 0.35% |
| vctrl step from a 200 ps up and down pulse pair | -57 uV | -56 uV | -71 uV |

Icp x R follows vdd by design (Icp = k vdd / R_rep with R_rep matched to the filter resistor), so it moves with the +-5% supply, and the plan's 5% budget for Icp x R holds only for Icp x R / vdd, which stays within 0.3% over the corners. The mismatch at ss is close to the plan's 2% at vctrl = 1.4 V.

### vctrl window (bench window)

| Figure | tt |
|---|---|
| vc_high set, cleared (wide 0) | 1.305 V, 1.270 V |
| vc_low set, cleared (wide 0) | 0.503 V, 0.537 V |
| vc_high set, cleared (wide 1) | 1.399 V, 1.364 V |
| vc_low set, cleared (wide 1) | 0.420 V, 0.451 V |

### TSPC dividers (bench tspc)

| Figure | tt | ss | ff |
|---|---|---|---|
| Feedback divider ratio at 2.0 GHz | 16 | 16 | 16 |
| Prescaler ratio at 125 MHz | 4 | 4 | 4 |
| Input load, divider and dummy | 4.26 and 4.27 fF | 4.24 and 4.24 fF | 4.32 and 4.31 fF |
| ck_i to fb delay | 465 ps | 642 ps | 351 ps |
| Highest input frequency found | 6.5 GHz | 5.0 GHz | at least 7.0 GHz |

### Quadrature detector (bench detector)

| Figure | tt | ss | ff |
|---|---|---|---|
| qerr at 88 and 92 degrees, chop 0 | 0, 1 | 0, 1 | 0, 1 |
| qerr at 88 and 92 degrees, chop 1 | 1, 0 | 1, 0 | 1, 0 |
| Averaged difference per degree | 26.4 mV | 44.1 mV | 25.2 mV |
| Null shift with ck_i at 51% duty | 0.13 deg | 0.16 deg | -0.07 deg |
| order with Q lagging and leading | 0, 1 | 0, 1 | 0, 1 |

### Bias (bench bias)

| Figure | tt | ss | ff |
|---|---|---|---|
| Each of nine outputs | 20.09 uA | 19.93 uA | 20.45 uA |
| Spread of the four buffer outputs | below 0.01% | below 0.01% | below 0.01% |
| Start-up from 10 us and 100 ns supply ramps | both start | both start | both start |

At the crossings of the specification's ranges the current moves from 13.1 uA (ss, -40 C) to 32.2 uA (ff, 105 C). Those crossings were run outside the sign-off configuration, on the bias bench alone.

## Not yet measured

The quadrature error after trim, the untrimmed duty cycle of the four outputs with the dividers and detector, the reference spur, bandwidth and phase margin, random jitter, lock at the ss and ff corners, the logic, the layout and the four planted faults are not built yet. signoff/pending lists each with its reason.
