# nilquadclock datasheet

nilquadclock generates four 2.0 GHz clocks (ck_i, ck_q, ck_ib, ck_qb) in SKY130 at 1.8 V for a four-way time-interleaved ADC that samples on their rising edges. A 125 MHz integer-N charge-pump PLL locks a 4.0 GHz LC VCO (N = 32). The VCO's tank nodes drive two superharmonic injection-locked dividers in antiphase, so their 2.0 GHz outputs fall in quadrature. Each divider is a differential cascode Colpitts oscillator injected at the gates of its lower devices. CML-to-CMOS buffers drive the four outputs into 150 fF each.

The divider pair is drawn (layout/nqc_divider_pair.tcl), and every bench that holds it simulates its extracted netlist (Magic, capacitance only). Every other block comes from its schematic, simulated in ngspice 45 with the kit's models, junction areas on every MOSFET and estimated wire loads. Bandwidth, phase margin and calibration timing come from the model, whose parameters the model bench measures at the same corner, and each table says which. Unless a table names another run, its figures are from the CI run of the earlier landing, and the tables changed in this landing name the runs of the branch that made them. Random jitter is an estimate from .noise and the VCO's impulse sensitivity function, 0.988 ps rms at tt (section Random jitter (estimate)).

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
| hold | input | presets vctrl to mid-supply and stops the pump, taken on ref's rising edge by nqc_release_retimer (set while en is low) |
| fb_rst | input | holds the feedback divider with fb low (active high), taken on ref's rising edge by nqc_release_retimer (clear while en is low) and released with hold one clock-to-Q after that edge; fb rises at the release, and the count's first edge follows 15 ck_i cycles later |
| chop | input | rotates the detector's four inputs a quarter turn ahead of its latches |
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

The whole loop runs on transistors at tt in the lock bench (benches/lock.py, `make lock`), with the codes that a calibration would load given as DC levels: band 8, coarse trims 8, fine trims 32, iq_swap 0 and wide 1. The band, the lock point and Kvco come from the model bench's measurement at the same corner, run by the bench itself: the local slope at the lock point of the VCO with the extracted divider pair and the output buffers on its tank (benches/model_vco.sp). vctrl and the filter's C1 start at that lock point. A pre-run at that voltage gives the feedback edges with the reference held low. The first feedback edge comes late while the oscillators start, so the reference's first three edges are placed 70 ps ahead of the pre-run's first three feedback edges, and the rest follow at the reference period. The pre-run lasts 34 ns and needs four feedback edges, the last two intervals within 1 ps, and one that falls short runs again for 42 ns. The reference enters through 50 ohm with 50 ps edges, and each output drives 150 fF.

| Figure | Value | Limit |
|---|---|---|
| Lock point (vctrl), model bench's measurement | 0.9089 V | 0.4 to 1.4 V |
| Kvco at the lock point, model bench's measurement | 76.04 MHz/V | |
| Whole top at the lock point in the pre-run, against 4.0 GHz | +1.078 MHz | |
| Start-up shift of the first feedback edge | 16.57 ps | |
| Phase error at the first edge pair | 68.17 ps | at least 50 ps |
| Reference cycles | 41 | at least 40 |
| REF-to-FB error, peak to peak over the last 8 cycles | 2.86 ps | at most 10 ps |
| REF-to-FB error, mean magnitude over the last 8 cycles | 11.94 ps | at most 50 ps |
| Drift over the last 8 cycles (phase_drift_ps) | +0.398 ps a cycle | |
| Static error that the model's pump gives | +13.65 ps | |
| Supply power over the last 8 cycles | 36.85 mW | at most 40 mW |
| Release delay of the retimer, the model's retime_delay | 137.7 ps | |
| Model against the loop on the phase step, largest gap | 9.55% of the initial error | at most 20% |

| Run record | Value |
|---|---|
| Devices in the netlist, MOSFETs and others | 835, with nqc_release_retimer's 50 |
| Simulated time | 327.3 ns loop run and a 34 ns pre-run |
| Integration | trap, 5 ps maximum step |
| Time points | 65,964 in the loop run and 6,815 in the pre-run |
| CPU time | 1,951 s loop run, 184 s pre-run, 176 s block measurements, 2,312 s for the bench (one ngspice process, the machine shared with other runs) |

The figures are from `signoff sim signoff/nilquadclock.toml lock --corner tt --out build/runs/lock2_tt`, on the schematic blocks with the extracted divider pair. The whole top runs 1.08 MHz above 4.0 GHz at the model bench's lock point, so the loop pulls vctrl from 0.909 to 0.890 V while it settles. The phase error falls from 68.2 ps with no ringing and ends at a mean of 11.94 ps over the last eight cycles, still moving 0.40 ps a cycle. In the CI run of this landing, started at the lock point of the earlier open-loop runs (0.893 V, the secant of the whole top at 0.85 and 1.05 V, 89.7 MHz/V), it ended at 2.34 ps and 0.02 ps a cycle. The rebuilt output buffers draw about 2.5 mA more than before, which is most of the rise in power from 25.9 mW. doc/plots/lock_tt.png is the earlier run on the schematic pair, and it was not drawn again. The PFD and pump deliver a net down charge of about 5 fC a comparison with aligned inputs, which in the model a static error of +13.65 ps would cancel, while the transistor loop of the CI run ended at a mean of 2.34 ps after 41 cycles. The pump bench, with fb from the feedback divider's own output stage and the VCO on vctrl, puts the nil charge at +2.32 ps at tt, which agrees with the transistor loop (Reference spur, and loop_static_offset in signoff/pending). Before the pump repair the loop rang at about 6 MHz after the start (7.9 ps peak to peak over the last eight cycles), with the behavioural oscillator too, and from a lagging reference it did not settle. The cause was the pump's idle node, which drifted up to 120 mV from vctrl while the up/down matching loop chased vctrl, and whose charge the switches shared into vctrl at every switch-over (doc/notes/nqc_charge_pump-idle-drift.md). vctrl also carries about 30 mV peak to peak of ripple at twice the VCO frequency, which comes back from the tank through the varactor wells, and which the pump bench measures at every corner (Reference spur).

The lock bench also runs the model bench's block measurements at tt and compares the SystemVerilog loop model, started from the measured state at the first edge pair, with this run (lock_model). The model's VCO runs at the whole top's frequency at the preset vctrl, read from the pre-run's steady feedback train, and with Kvco from the loaded VCO deck the gap is 9.55%. With the model's VCO at exactly 4.0 GHz there the gap was 37.08%, because the model then has no pull-in (build/runs/lock1_tt). The model's reference follows the run's own edges, each after the first moved later by the pre-run's 16.57 ps start shift (doc/notes/lock-model-start-and-static-offset.md, doc/notes/loop-settling-drift.md).

The behavioural variant of the same bench (`signoff sim signoff/nilquadclock.toml loop_behavioural --corner tt`) replaces the VCO, the dividers and their coils with model/nqc_oscillator_bhv.spice and keeps every other block on transistors. It takes its lock point and Kvco (80 MHz/V) from that stand-in and runs no open-loop runs, and it was not run again. After the pump repair it ends at 0.83 ps peak to peak and 3.6 ps mean over the last eight cycles with the reference 70 ps ahead, and at 0.86 ps and 16.5 ps with it 70 ps behind, where the error overshoots to +17 ps and is still returning at the 41st cycle. Both runs took about 1,600 s of CPU on a loaded machine.

## Loop at every corner (bench loop)

The loop bench (benches/loop.py) takes the corner's block figures from the model bench's measurements, then runs two loops. The settling run is in the phase domain. A behavioural clock (model/nqc_feedback_clock_bhv.spice) integrates the VCO's phase from vctrl and the band code with the band curve fitted at the corner, and drives the feedback divider's last stage at 250 MHz through 1 kohm with edges of about 90 ps. That stage, its reset devices and the output gate are the transistors of nqc_feedback_divider, so the fb edge is the circuit's. The bias, retimer, PFD, pump, filter, window and both prescalers are on transistors too. The VCO, the divider pair, the buffers, the dummies, the detector and the first three stages of the feedback divider are left out, and the behavioural clock puts no load or ripple on vctrl. The behavioural clock is bench scaffolding and not part of the IP. The run starts with the reference 60 ps behind the feedback edge train and lasts 128 reference cycles at a 10 ps maximum step, 400 steps a cycle of the 250 MHz clock.

The ten-cycle run is the whole transistor top, started in lock at the band and vctrl that the corner's own VCO measurement gives for 4.0 GHz, with the reference 20 ps behind. hold_correction is 1 where the vctrl steps at the edge pairs follow the pairs' errors with the right sign and a gain (slope times C2) within a factor of two of the measured pump current. The SystemVerilog models, fitted in the same run, start from the settling run's measured state at its first edge pair, and the gap is the largest difference of the two error sequences as a share of the initial error. Kvco is the local slope at the lock point of benches/model_vco.sp, the VCO with the extracted divider pair and the output buffers on its tank, which every loop bench takes from the same measurement (blocks.lock_figures).

Both runs place the reference on a pre-run's feedback edges with the reference held low. A pre-run needs four feedback edges, and one that falls short runs again for 43 ns. The settling run's start shift comes from its pre-run, whose last two intervals must agree within 1 ps. The ten-cycle run takes no start shift, so its pre-run needs the four edges alone. At ff the tank's start-up drift still changes the interval by 1.1 ps at 43 ns (build/runs/loop1_ff).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, vctrl for 4.0 GHz and Kvco there | 8, 0.909 V, 76.04 MHz/V | 7, 0.906 V, 74.92 MHz/V | 9, 0.945 V, 61.95 MHz/V | |
| Settling run, initial error | 60.51 ps | 60.48 ps | 60.55 ps | at least 50 ps |
| Settling run, peak to peak over the last 8 of 128 cycles | 0.694 ps | 0.527 ps | 0.075 ps | at most 10 ps |
| Settling run, mean magnitude over the last 8 cycles | 6.67 ps | 4.32 ps | 11.13 ps | at most 50 ps |
| Settling run, drift over the last 8 cycles (settle_drift_ps) | -0.114 ps a cycle | -0.086 ps a cycle | -0.011 ps a cycle | |
| Settling run, start shift of its pre-run | -17.70 ps | -3.60 ps | -0.05 ps | |
| Release delay of the retimer, the model's retime_delay | 137.7 ps | 174.1 ps | 109.9 ps | |
| Static error that the model's pump gives | +13.65 ps | +17.42 ps | +14.85 ps | |
| Ten-cycle run, VCO cycles per reference cycle | 31.993 | 31.988 | 31.986 | 31.9 to 32.1 |
| Ten-cycle run, VCO against 4.0 GHz in its pre-run | +1.270 MHz | +0.338 MHz | +1.094 MHz | |
| Ten-cycle run, fitted pump gain against the measured Icp | 402 against 402 uA | 363 against 324 uA | 518 against 506 uA | within a factor of 2 |
| Ten-cycle run, correction of the right sign | 1 | 1 | 1 | 1 |
| Model against the settling run | 17.56% | 30.37% (missed) | 10.90% | at most 20% |

| Run record | tt | ss | ff |
|---|---|---|---|
| Settling run, simulated time, time points and CPU | 1,017.7 ns, 103,315, 153 s | 1,017.7 ns, 103,320, 161 s | 1,021.7 ns, 103,712, 155 s |
| Ten-cycle run, simulated time, time points and CPU | 87.4 ns, 17,622, 447 s | 88.2 ns, 17,779, 484 s | 87.2 ns, 17,580, 674 s |
| Pre-runs, 35 ns each, time points (settling and ten-cycle) and CPU | 3,517 and 7,015, 234 s | 3,517 and 7,015, 186 s | 3,517 and 7,015, 300 s |
| Block measurements, CPU | 141 s | 239 s | 250 s |
| The bench, CPU | 976 s | 1,071 s | 1,380 s |

The figures are from `signoff sim signoff/nilquadclock.toml loop --corner C --out build/runs/loop1_C` (ff: build/runs/loop2_ff), on the schematic blocks with the extracted divider pair, each bench alone with one ngspice process and the machine shared with other runs. The settling run's figures come from the phase-domain top and the ten-cycle run's from the whole transistor top. Every row is met apart from the model's gap at ss, which is listed in signoff/pending (loop_model). The bench took 16 to 23 CPU-minutes a corner against the 13 of the CPU table in architecture.md, because the ten-cycle run and its pre-run on the whole top take 670 to 974 s of it.

The settling run ends drifting less than 0.2 ps a cycle at every corner. The tt settling deck at a 5 ps step (build/runs/halfstep_tt) moves each settling row by less than a tenth of its margin, but its edge errors by up to 1.33 ps, about 2.2% of the initial error, and the model was not run on them (doc/notes/loop-phase-domain-settling.md). In the 64-cycle run at 2 GHz the ff error was still falling 0.39 ps a cycle at the end (doc/notes/loop-settling-drift.md, doc/notes/loop-phase-domain-settling.md). It ends at a mean of 6.67, 4.32 and 11.13 ps against the model's static error of +13.65, +17.42 and +14.85 ps, because the model's static error comes from the model bench's PFD deck with an ideal 50 ps fb edge (loop_static_offset in signoff/pending). With the pair's first 75 um tail, divider I died under the VCO's injection in the ten-cycle run at ss (doc/notes/nqc_divider_pair-ss-quench.md). At ff the whole top solves only by ngspice's transient operating point, and the decks hold their start state with switches and start a forced pre-run and its free run from one operating point (doc/notes/loop-ff-operating-point.md). The correction at ss on the schematic pair had been pulled by the first pair's vctrl step (doc/notes/loop-ss-correction-first-pair.md).

## Acquire at every corner (bench acquire)

The acquire bench (benches/acquire.py, `make acquire CORNER=C`, outside CI) runs the whole top on transistors, schematic blocks with the extracted divider pair, from the release of hold and fb_rst. nqc_control's two registers are stood in for by the kit's own flop with an asynchronous set, sky130_fd_sc_hd__dfstp_4 as transistors from the kit's SPICE netlist, one for hold and one for fb_rst. Both are clocked by the top's clk pin and drive the top's hold and fb_rst pins through 10 fF of wire. They are set for the first ns, take a low input 1 ns after the first ref edge, and fall after the next rising edge of clk, which the ref prescaler's pinned start state puts on ref's first falling edge. nqc_release_retimer in the top then passes the release to the pump and the feedback divider one clock-to-Q after the second ref edge, so the oscillators have run for 8 ns. vctrl starts at hold's mid-supply preset with wide low, so the narrow window applies. The band, the lock point, the window thresholds and the release delay come from the model bench's block measurements, made again at the corner in the same run, and the band is the one nearest 4.0 GHz at the preset, as the band search would leave it. Each run goes on for four reference cycles after the release.

The count's first fb edge follows the 15th rising edge of ck_i after the release, so its error at the next ref edge depends on ck_i's phase at release and jumps by one ck_i cycle where the release just misses an edge. The bench moves ref against the free-running oscillators in four steps over one ck_i cycle, then twice runs three phases inside the step where the count edge jumps, ten runs in all, so the latest and the earliest count edges found lie within 8 ps of the jump. vctrl's level is its mean over one ripple period, and the lowest and highest are taken over all ten runs from the release to the end.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, lock point (vctrl for 4.0 GHz) | 8, 0.909 V | 7, 0.906 V | 9, 0.945 V |
| Narrow window, vc_low and vc_high set | 0.503, 1.305 V | 0.478, 1.240 V | 0.528, 1.369 V |
| VCO against 4.0 GHz before release | +3.8 to +4.0 MHz | -3.0 to -2.9 MHz | +6.3 to +6.6 MHz |
| ref to clk, clk to the registers' hold and fb_rst | 4.249 ns, 337 ps | 4.339 ns, 471 ps | 4.191 ns, 248 ps |
| Registers' fall to the retimer's ref edge | 3.41 ns | 3.19 ns | 3.56 ns |
| ref to the retimer's hold and fb_rst at release | 137.8, 128.4 ps | 174.2, 161.8 ps | 110.0, 103.4 ps |
| First pump pulse, up and dn | 357 and 182 ps | 463 and 230 ps | 276 and 144 ps |
| Release to the count's first fb edge, earliest and latest phase | 7.522 and 8.014 ns | 7.726 and 8.219 ns | 7.387 and 7.879 ns |
| fb error at the next ref edge, earliest and latest phase | -349.5 and +142.5 ps | -112.0 and +380.5 ps | -509.2 and -17.4 ps |
| vctrl at release | 0.907 V | 0.861 V | 0.951 V |
| vctrl at the latest phase, highest | 0.980 V | 1.034 V | 0.956 V |
| vctrl over all ten runs, lowest and highest | 0.718 and 0.980 V | 0.813 and 1.034 V | 0.637 and 0.957 V |
| vc_low or vc_high set after release in any run | no | no | no |
| Simulated time and time points a run | 44.0 to 44.4 ns, 8,898 to 8,973 | 44.0 to 44.4 ns, 8,898 to 8,973 | 44.0 to 44.4 ns, 8,898 to 8,973 |
| CPU time, block measurements and the ten runs | 118 s and 2,855 s (240 to 322 s a run) | 212 s and 2,949 s (260 to 322 s a run) | 150 s and 2,747 s (229 to 355 s a run) |

The figures are from `NQC_SPICE_SLOTS=3 signoff sim signoff/nilquadclock.toml acquire --corner C --out build/runs/acquire_C` (20, 22 and 20 minutes), on the schematic blocks with the extracted pair. The netlist holds 835 MOSFETs in the top, and the two registers come on top of them. vctrl stays inside the narrow window at every corner and every phase, and neither comparator is set. The largest excursion upwards comes at ss, where the latest count edge lags ref by 380 ps, the retimer's 162 ps plus 219 ps of waiting for ck_i, and vctrl peaks at 1.034 V within the four cycles, 0.206 V below vc_high, and has fallen to 1.021 V at the end. The largest excursion downwards comes at ff, where the earliest count edge leads ref by 509 ps and vctrl falls to 0.637 V, 0.109 V above vc_low. The error at the first ref edge after release (+179, +224 and +144 ps) is the retimer's delay and fb's rise at release, and the up pulse that the PFD kept from the reference edges seen during reset ends there.

The oscillators have run for only 8 ns at the release, while in a calibration they run through the band search first. The tank still drifts down from its start, so the VCO runs 4.6 MHz (tt), 0.8 MHz (ss) and 6.5 MHz (ff) above the frequency that the lock point gives at the preset. Over the four cycles that moves the fb error by about 9, 2 and 13 ps a cycle towards fb leading, which lowers both extremes slightly against a VCO at its settled frequency. The registers are one kit cell each with a wire estimate, so their clk to output delay is not that of the synthesised logic, which the flow will give. An earlier version of this bench drove hold and fb_rst from ideal sources 0.3 ns after a ref edge at tt alone, with vctrl within 0.07 V of its preset at bands 8 and 9 (build/runs/acquire_tt of the earlier landing). The first ff run of this version stopped on the bench's 30-minute time-out with one ngspice process, and the time-out is now 90 minutes.

## Loop model (bench model)

The model bench (benches/model.py) measures the blocks at its corner in short runs, writes the models' parameters into its run folder, computes the open-loop gain with the reference's sampling delay (model/nqc_loop.py), and runs nqc_control around the real-number models in Icarus for the calibration time. doc/models.rst gives the models and their equations. No fitted file is kept between runs. Figures from the model bench in the CI run of this landing: the block figures from the schematic blocks and the extracted divider pair, bandwidth, phase margin and lock time from the model.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock band and vctrl, with the pair on the tank | 8, 0.909 V | 7, 0.906 V | 9, 0.945 V | 0.4 to 1.4 V |
| Icp, mean of up and down | 402.3 uA | 324.2 uA | 505.6 uA | |
| R, C1 and C2 seen at vctrl | 13.0 kOhm, 27.9 pF, 1.80 pF | 15.4 kOhm, 31.1 pF, 1.92 pF | 10.8 kOhm, 25.0 pF, 1.70 pF | |
| Kvco at the lock point | 76.0 MHz/V | 74.9 MHz/V | 62.0 MHz/V | 80 MHz/V +-20% (plan) |
| Band step | 26.4 MHz | 28.4 MHz | 23.5 MHz | |
| PFD reset pulse | 197 ps | 252 ps | 156 ps | |
| Net pump charge a comparison, ref and fb aligned, and the static error it gives | -5.20 fC, 12.9 ps | -5.17 fC, 16.0 ps | -7.30 fC, 14.5 ps | |
| Detector gain, averager time constant | 23.2 mV/deg, 20.0 ns | 26.3 mV/deg, 26.5 ns | 24.1 mV/deg, 15.3 ns | |
| Divider free-running as the model fits it, coarse step, fine step | 1.9994 GHz, 14.4 MHz, 0.40 MHz | 1.9705 GHz, 15.7 MHz, 0.34 MHz | 2.0370 GHz, 12.3 MHz, 0.43 MHz | |
| Divider locking range each side (Adler's fit, printed for comparison) | 50.2 MHz | 47.7 MHz | 39.6 MHz | |
| Divider locking range below and above, the model's (build/runs/mod6_C) | 50.0, 70.0 MHz | 49.7, 29.8 MHz | 10.1, 91.1 MHz | 8 to 55 MHz and 25 to 95 MHz (range table) |
| Release delay of the retimer (retime_delay) | 137.7 ps | 174.1 ps | 109.9 ps | |
| Bandwidth (open-loop unity gain), model | 1.85 MHz | 1.71 MHz | 1.65 MHz | 1.4 to 2.6 MHz |
| Phase margin, model | 59.7 deg | 59.9 deg | 57.8 deg | at least 55 deg |
| Reset to locked with every trim done, model | 22.7 us | 22.7 us | 22.7 us | at most 25 us (stretch) |
| CPU time of the bench | 169 s | 264 s | 300 s | |

The net pump charge comes from the model bench's PFD deck (nqc_pfd, nqc_charge_pump and nqc_loop_filter with ideal aligned edges), as the change of C1 v(nz) plus C2 v(vctrl) a comparison over the second to fourth. It is the switches' injected and shared charge, because the up and dn pulses differ by only 1 ps, and a loop that cancels it settles 13 to 16 ps with the feedback lagging. The pump model adds it as both pulses end. Kvco at ff is 23% below the plan's 80 MHz/V, and it is listed in signoff/pending (kvco_spread). The divider's coarse step is fitted over codes 6 to 10, because the drawn bank's plate wiring makes its small bits' steps smaller than their MIMs (doc/notes/nqc_divider_pair-coarse-bank-plate-wiring.md). The model's locking range below and above the free-running frequency comes from the divider bench's own staircase, run by the model bench at 5 ps (benches/model_divider_sustain.sp), as the last step held times the fitted free-running frequency at the lock band (doc/notes/model-divider-range-per-side.md). With it, the lock-time run at ff ends in cal_fail at band 11, because the fitted dividers free-run about 1.2% above half of 4.0 GHz at band 9 while the low side holds 0.5%, so the ff lock time above is from the model before the change (build/runs/mod7_ff, where bandwidth and phase margin are unchanged at 1.647 MHz and 57.8 deg). C2 measures 1.7 to 2.0 pF against 1.40 pF drawn, because the VCO's varactor input loads vctrl. The lock time is the same at every corner, because calibration succeeds at the first attempt and its length is a count of clk cycles.

## Random jitter (estimate)

The random jitter is an estimate. ngspice gives no device noise in a transient and has no periodic noise analysis, so the model bench builds the phase noise of the 2 GHz outputs from .noise at fixed operating points and from the VCO's impulse sensitivity function (ISF), following A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators". The jitter of a noiseless transient is never used. Each source is shaped by the loop's transfer, computed from the model bench's own fit at tt (Icp, R, C1, C2, Kvco at the lock point, N = 32 and the reference's sampling delay), and the jitter integrates L(f) at the 2 GHz output from 10 kHz to 62.5 MHz. Figures are from the model bench at tt, build/runs/noise2_model_tt, with every block from its schematic and the divider pair extracted. model/nqc_noise.py holds the equations and benches/noise_*.sp the decks.

| Source | How it is obtained | Transfer to the 2 GHz output | Jitter, estimate | Plan's budget |
|---|---|---|---|---|
| VCO | ISF from 20 charge kicks in one transient at the lock point (band 8, vctrl 0.909 V, the extracted pair and the buffers on the tank), tank node noise currents from .noise at 10 bias points of the cycle | 1 / (1 + G), halved, through the divider's tracking | 0.886 ps | 0.4 ps |
| Charge pump and PFD | pump output noise current from .noise with up and dn both on, times the reset pulse's share of the period (197 ps of 8 ns, 2.47%) | Z(s) 2 pi Kvco / s / (1 + G), halved, through the divider's tracking | 0.413 ps | 0.6 ps |
| Loop filter resistor | 4kTR in series with R, to vctrl through C1 / (C1 + C2 + s R C1 C2) | as the pump from vctrl | 0.041 ps | 0.3 ps |
| Reference | assumed crystal floor of -150 dBc/Hz at 125 MHz | N G / (1 + G), halved, through the divider's tracking | 0.114 ps | 0.2 ps |
| Dividers | noise current across the divider's tank from .noise, sinusoidal ISF | own noise times 1 - H outside the tracking band | 0.017 ps | 0.3 ps, with the buffers and TSPC |
| Output buffer | noise voltage at the first inverter's trip point from .noise over that node's falling slew (26.1 V/ns), 177 fs rms an edge | white, sampled at 2 GHz | 0.044 ps | (as above) |
| Feedback divider | noise voltage at fb from .noise with q4 held at the output nor's trip point (0.885 V), over fb's rising slew (19.2 V/ns), 180 fs rms an edge | white at the PFD input, sampled at 125 MHz, then as the reference | 0.046 ps | (as above) |
| Total, root sum of squares | | | 0.988 ps | 0.9 ps (limit 1.5 ps, stretch 1.2 ps) |

The divider's tracking H is first order, with its corner at the model's locking range at tt (50.2 MHz each side). The prescalers clock only the logic and are off the loop's path, so they add nothing to the outputs.

![Phase noise at tt by source](plots/phase_noise_tt.png)

doc/plots/phase_noise_tt.png is drawn from the bench's phase_noise.csv by scripts/plot_phase_noise.py (`make noise-plot`).

### VCO

The kick run holds vctrl at the fitted lock point through 1 ohm and puts 20 kicks of 20 fC into tank_p, 6.05 cycles apart so that their phases step by a twentieth of a cycle, then one kick of 40 fC. Each phase step comes from a fit of the tank's zero crossings before and after the kick with one period and a step. The integration keeps 200 steps a cycle of 4 GHz (1.25 ps, trap). The noise deck forces tank_p and tank_n at 10 points of the last cycle before the kicks and reads the short-circuit noise current into each node and into both (for the cross term). tank_n's ISF is taken as tank_p's half a cycle on.

| Figure | Value |
|---|---|
| ISF rms and dc terms, a charge into tank_p | 0.321 and -0.101 rad/pC |
| Double kick against twice the single kick's ISF | 1.8% of the largest step (the bench fails above 10%) |
| Free-running VCO at 1 MHz from 4.0 GHz, estimate | -94.5 dBc/Hz |

Noise near the carrier's harmonics is taken at the carrier and weighted by the ISF less its dc term (the 1/f^2 region). Noise at the offset itself is averaged over the cycle and weighted by the dc term (the 1/f^3 region). The 1/f^3 region reaches beyond 10 MHz, so the VCO takes 0.886 ps against its budget of 0.4 ps. The baseband noise at the tank comes mostly from nqc_bias's devices, mirrored 1:300 into the VCO's tail (doc/notes/noise-vco-tail-bias-noise.md). The total still meets the limit and the stretch row.

### Limits of the estimate

The reference floor is an assumption, not a measurement. The pump's noise enters only while both sources conduct, and the PFD's own edge noise is not modelled beyond that. The VCO's noise deck leaves the divider pair off the tank. The dividers' own noise uses a sinusoidal ISF, the 16 nH tank of the top and the swing of the kick run (1.41 V peak across the tank), so their flicker is not upconverted. The buffer's figure takes the first inverter alone, whose slow edge sets the buffer's timing. The feedback divider's figure takes its output nor alone, with q4 held by an ideal source at the level that 16 halvings between the rails find for fb at mid-supply, so stage 4's own noise at q4 is not in it (doc/notes/noise-feedback-divider-trip-point.md).

### Run record

| Run | What runs | Simulated time and time points | CPU time |
|---|---|---|---|
| noise_vco_isf | VCO, extracted divider pair and four buffers, 21 kicks | 41.8 ns, 33,691 points | 243.4 s |
| noise_vco | .noise at 10 bias points, three outputs each, 1 kHz to 10 GHz | | 1.8 s |
| noise_pump | .noise, 1 kHz to 10 GHz | | 0.3 s |
| noise_divider | .noise, 1 kHz to 10 GHz | | 0.9 s |
| noise_edges | buffer and feedback divider transient at 2.5 ps, .noise of the static buffer to 100 GHz, 16 .op runs of the static feedback divider and its .noise to 100 GHz | 24.0 ns, 9,608 points | 37.0 s |

The noise runs add 283 CPU-s to the model bench at tt, which took 424 CPU-s in all in this run with one ngspice process at a time, against 9 CPU-minutes at tt in the plan's table.

## Control logic

nqc_control (rtl/) calibrates and watches the loop, clocked at 31.25 MHz. doc/control.rst gives its ports, registers, sequence and flags. Its self-checking bench (bench logic) closes the loops around the real-number models in Icarus over parameter ranges that cover the three corners, and a reset test counts outputs still unknown after reset. The band and trim codes hold the values found at calibration and are not tracked, so a later change of temperature or supply that takes vctrl outside the wide window raises lol, and with auto_restart the outputs are not valid until the new calibration has locked (22.7 us at tt, model).

| Figure (model, `signoff sim ... logic`) | Value | Limit |
|---|---|---|
| Cases | 40, of which normal_ff, divider_off_centre_ff and fb4_phase_28ns are known misses | at least 6 |
| Failed checks outside the known misses | 0 (181 in normal_ff and divider_off_centre_ff) | 0 |
| Outputs unknown after reset | 0 | 0 |
| Reset to locked, normal calibration | 22.7 us | |
| Reset to locked with one band step | 25.3 us | |
| cal_fail with fb4 stuck low, after reset | 458 cycles (5W + 138) | |

The failures come from the divider model's range per side, fitted from the divider bench's staircase (model bench, build/runs/mod6_C). At the ff fit the dividers free-run 1.48% above half of 4.0 GHz at band 9 and hold only 0.5% below, so both are out of lock at release and vctrl runs to the rail. The case divider_off_centre_ff puts both dividers 1.5% above centre at the ff fit and fails the same way. With the earlier range, the same on both sides, every case passed (35 cases, 0 failures, CI run of the earlier landing). The figures above are from `signoff sim signoff/nilquadclock.toml logic --out build/runs/logic_end` (model), and both cases stand as known misses outside the failure count (benches/logic.py), so every other case and the planted logic slips are still judged. They are listed in signoff/pending (logic_ff_divider_range). The logic also passes `verilator --lint-only -Wall`. The next section gives it placed and routed by the stock OpenROAD flow.

## Control logic, placed and routed (bench flow)

nqc_control is taken through OpenROAD-flow-scripts' stock sky130hd flow by flow/run.sh (`make flow`), from synthesis with yosys's read_slang through floorplan, placement, clock tree and detailed routing to the kit's KLayout DRC deck. The flow times the slow and fast corners together on the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty, the nearest that the kit has to the locked ss (105 C, 1.71 V) and ff (-40 C, 1.89 V) corners. The slow library's supply is 0.11 V below the corner's, so its delays are pessimistic. Every delay carries a 5% derate, early and late, and timing is repaired once the clock tree is built, with a hold margin of 0.1 ns. At the end of the flow a timing report is written at each corner on the routed database with OpenRCX's extracted parasitics, so every slack below comes from the extracted layout. doc/control.rst gives the constraints.

The figures are from `signoff sim signoff/nilquadclock.toml flow --out build/runs/flow_end`, whose flow reports lie under build/runs/flow_end/spec/flow/tt/orfs. The flow's `make lvs` fails as installed and is not run, and no check of the flow's GDS is made by signoff.

| Figure | Value | Limit |
|---|---|---|
| Cells after synthesis | 1,237, with 192 flip-flops (14 on the falling edge of fb4) | |
| Standard cells after routing | 1,357, with 378 tap cells besides | |
| Cell area, tap cells included | 13,506 um2 | |
| Die | 171.6 x 171.6 um | |
| Core utilisation | 48.2% | |
| Routing and DRC violations (route_violations) | 0 (detailed route 0, antenna 0, KLayout DRC 0) | 0 |
| Derate (derate_pct) | 5% | at least 5% |

The clock tree of clk has a clkbuf_16 root and 16 clkbuf_16 leaves over 164 flip-flops, and that of fb4 a root and 2 leaves over 28, with 15 dummy loads on clk (13 inverters and 2 clkbuf_1) and a clkbuf_8 on fb4. The insertion delay runs from the clock pin to the flip-flops' rising clock edges (both edges for fb4) and includes the derate. OpenSTA's report_clock_latency in the timing report gives it with clk's source latency included, which is taken off here.

| Clock tree | slow | fast |
|---|---|---|
| clk, insertion delay | 0.96 to 1.07 ns | 0.38 to 0.43 ns |
| clk, setup skew | 0.047 ns | 0.019 ns |
| fb4, insertion delay | 0.58 to 0.66 ns | 0.23 to 0.25 ns |
| fb4, setup skew | 0.029 ns | 0.012 ns |

| Slack | slow | fast | Limit |
|---|---|---|---|
| Worst setup slack (setup_slack_ns, the lower of the two) | 0.596 ns, hold into the retimer | 2.211 ns, hold into the retimer | at least 0 |
| Worst hold slack (hold_slack_ns, the lower of the two) | 0.194 ns, removal (asynchronous group) | 0.120 ns, removal in the fb4 rising-edge counter | at least 0 |
| Setup into the retimer, hold and fb_rst | 0.596 and 0.924 ns | 2.211 and 2.288 ns | |
| Hold into the retimer, hold and fb_rst | 6.080 and 5.980 ns | 4.868 and 4.837 ns | |
| Release slack (release_slack_ns, worst of the four rows above) | 0.596 ns | | above 0 |
| Worst setup slack within clk | 9.026 ns | 13.601 ns | |
| Worst setup slack within fb4 | 24.395 ns | 27.614 ns | |

hold and fb_rst leave nqc_control later than the earlier estimate of 4.9 to 5.0 ns after a ref edge. At the slow corner hold reaches its port 6.90 ns after the ref edge that precedes the clk edge: 4.45 ns of prescaler, 1.07 ns from the clk pin through the tree, 1.13 ns of clock-to-Q in its flip-flop (dfstp_1) and 0.26 ns in the port buffer. That leaves 0.60 ns against the 7.5 ns that the constraints allow before the next ref edge, rather than the 3 ns first expected. At the fast corner the same path takes 5.29 ns.

The latency of clk behind ref comes from the prescaler bench (benches/prescaler.sp), which drives nqc_prescaler's schematic from ref with 50 ps edges through 50 ohm into 20 fF and measures from a rising edge of ref to the next rising edge of clk.

| Prescaler bench | tt | ss | ff |
|---|---|---|---|
| Latency of clk from a rising edge of ref | 4.343 ns | 4.451 ns | 4.278 ns |
| Division ratio | 4 | 4 | 4 |

| Run record | Value |
|---|---|
| flow | one flow run from synthesis to DRC with OpenROAD on 2 threads and no simulation, 499 CPU-s (cpu_s, build/runs/flow_end) |
| prescaler | one 100 ns transient at each corner, trap with a 5 ps maximum step, 20,158 time points, about 3 CPU-s a corner with signoff's own start (build/runs/prescaler_tt, _ss and _ff) |

## Blocks

Each block is one SPICE subcircuit in spice/ with a bench of its own in benches/, run by `signoff sim signoff/nilquadclock.toml BENCH --corner CORNER`. The figures are from those runs, on the schematic.

| Cell | MOSFETs | Other kit devices | Supply current at tt |
|---|---|---|---|
| nqc_bias | 22 | 1 res_high_po | 40 uA (nine 20 uA outputs) |
| nqc_pfd | 36 | | 48 uA |
| nqc_charge_pump | 75 | 7 res_high_po, 5 MIM | 0.78 mA |
| nqc_loop_filter | | 1 res_high_po (13.2 kOhm), 16 MIM (27.4 and 1.40 pF) | |
| nqc_vctrl_window | 27 | 8 res_high_po | 71 uA |
| nqc_vco | 19 | 26 varactors, 16 MIM, 18 res_high_po | 4.34 mA |
| nqc_divider_pair | 37, twelve of them MOS capacitors | 24 varactors, 26 MIM, 9 res_high_po | 2.99 mA |
| nqc_output_buffer (each of four) | 20 | 3 res_high_po, 1 MIM | 1.85 mA with its 160 fF load |
| nqc_feedback_divider | 48 | | 43 uA (before the reset devices) |
| nqc_divider_dummy (three) | 14 | | 27 uA each (before the reset devices) |
| nqc_prescaler (two) | 22 | | 3.3 uA each |
| nqc_release_retimer | 50 | | 14 uA at 125 MHz |
| nqc_quadrature_detector | 165 | 4 res_high_po, 6 MIM | 2.94 mA |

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

The bench loads each tank node with a 6.19 um MIM, about 85 fF, standing in for the drawn pair's injection input in oscillation, and the VCO's fixed MIM is set with the pair itself on the tank (doc/notes/nqc_vco-redrawn-pair-load.md). The varactor range is 2.1 to 2.8 band steps at tt, and Kvco at band 8 stays within -14% and +7% of its lock-point value over vctrl 0.5 to 1.3 V. 

### Divider pair (bench divider)

Figures from the divider bench on the drawn pair's extracted netlist with Rc 2 um and the 110 um tail, in the analog configuration (`signoff run signoff/nqc_divider_pair.toml -j 1 --out build/runs/j_pair_signoff`). The models configuration's runs of the same deck (`signoff sim signoff/nilquadclock.toml divider --corner C --out build/runs/j_divider_C`) gave the same figures at every corner, and the sustained range is from their rerun with the late-window phase limit at 0.01 cycle (build/runs/final_divider_C), since the analog run used 0.005 and stopped ff's low side at 0.5% on a phase that was still settling. These are not the CI run.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest input locked with some trim code, gap-free from 4.0 GHz | at most 3.85 GHz | at most 3.85 GHz | at most 3.85 GHz | at most 3.86 GHz |
| Highest input locked | at least 4.15 GHz | at least 4.15 GHz | at least 4.15 GHz | at least 4.14 GHz |
| Free-running at coarse 8, fine 32 | 1.9837 GHz | 1.9354 GHz | 2.0276 GHz | |
| Free-running at the VCO's band code for 4.0 GHz (8, 7, 9), against 2.000 GHz | -0.82% | -0.08% | +1.30% | 1.5% coarse tracking (plan) |
| Sustained range at the band code, below and above the free-running frequency | 3.0%, 2.5% | 4.0%, 1.0% | 3.0%, at least 4.5% (the staircase's end) | at least 4.2% each side (plan, missed) |
| VCO half swing driven and reached at inj_i, least and greatest | 0.797 and 0.820 V, reached 0.804 and 0.823 V | 0.739 and 0.763 V, reached 0.739 and 0.763 V | 0.815 and 0.829 V, reached 0.823 and 0.837 V | |
| I-to-Q phase at 4.0 GHz, equal codes | 269.92 deg | 269.81 deg | 269.89 deg | |
| Differential output swing at 4.0 GHz, peak | 1.38 V | 1.27 V | 1.30 V | |
| Supply current of the pair at 4.0 GHz | 3.85 mA | 3.52 mA | 4.02 mA | |
| Off plates (I at code 0), mean level | 1.7953 to 1.7997 V | 1.7049 to 1.7098 V | 1.8863 to 1.8898 V | |
| On plates (Q at code 15), mean level | -2.8 to 0.0 mV | -3.0 to -0.1 mV | -2.2 to 0.0 mV | |
| Conductance of the off bank across i_p, i_n | 8.3 uS | 5.0 uS | 29.3 uS | |
| Differential swing of divider I at code 0, peak | 1.32 V | 1.29 V | 1.16 V | |
| Transient runs, simulated time, time points | 20, 1,257 ns, 85,959 | 20, 1,297 ns, 75,723 | 19, 1,301 ns, 111,311 | |

The table predates the scaled coarse bank and the 6.5 um load MIM (doc/notes/nqc_divider_pair-coarse-step-band-search.md). With them, the CI run of an earlier landing (analog configuration) gave the same span at every corner, a tracking error of +1.59% (tt), -0.64% (ss) and +3.08% (ff) at the band code, a sustained range of 4% and 0.5% (tt), 3% and 0% (ss) and 4% and 0% (ff) below and above, and 3.87, 3.45 and 4.04 mA. The pair draws 3.85 mA at tt with 0.5 V of injection through 100 ohm (6.9 mW), against the plan's 6 mW, and 3.44 mA at rest. With Rc cut to 2 um the tail sits near 0.17 V, close to the edge of saturation, so it no longer holds the current against the injection as well as it did (3.50 mA at tt with Rc 13.5 um and the 90 um tail). The sustained range misses the plan's 4.2% at every corner, and the high side at ss is the narrowest (doc/notes/nqc_divider_pair-locking-margin.md).

With the fixed tank capacitance moved from the 6.5 um load MIM to the gate capacitor Mo (27 um), the CI run of the earlier landing (divider bench on the drawn pair, models and analog configurations) gave a tracking error of +0.48% (tt), -0.32% (ss) and +1.46% (ff) at the band code, a sustained range of 2.5% below and 3% above at tt, 3% and 1% at ss and 1% and 4.5% at ff, and the span from 3.85 to 4.15 GHz at every corner. In the CI run of this landing, with the bench on KLU, the buffers' input stage as the load and a 16 ps step, the tracking error is +0.49%, -0.32% and +1.47%, the ss high side reads 1.5% (1.5% also at 5 ps in a check run) and the rest is unchanged (doc/notes/nqc_divider_pair-bench-cpu.md). The ff low side is set by the swing test: divider I stayed phase locked to -2.5% while its swing fell by more than 2% between windows from -1.5% (doc/notes/nqc_divider_pair-tracking-gate-cap.md). The CI run's figures are in signoff/pending and the run records below.

Every run of the bench now steps at most 5 ps, 50 steps a cycle of the 4 GHz injection, because at 16 ps trap integration ran the divider's tank about 0.3% slow while the staircase started from a free-running frequency taken at 5 ps (doc/notes/nqc_divider_pair-bench-step.md). The 4.0 GHz point runs 90 ns. The runs at 5 ps (`signoff sim signoff/nilquadclock.toml divider --corner C --out build/runs/div5_C`, models configuration, extracted pair) give the figures below, which replace the 16 ps figures of the CI run of this landing.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Input span locked, gap-free from 4.0 GHz | 3.85 to 4.15 GHz | 3.85 to 4.15 GHz | 3.88 to 4.15 GHz (missed) | at most 3.86 and at least 4.14 GHz |
| Free-running at the band code (8, 7, 9) against 2.000 GHz | +0.49% | -0.32% | +1.47% | 1.5% (plan) |
| Sustained range at the band code, below and above | 2.5%, 3.5% | 2.5%, 1.5% | 0.5%, at least 4.5% (the staircase's end) | at least 4.2% each side (plan, missed) |
| I-to-Q phase at 4.0 GHz, equal codes | 269.91 deg | 269.85 deg | 269.96 deg | |
| Differential output swing at 4.0 GHz, peak | 1.36 V | 1.28 V | 1.30 V | |
| Supply current of the pair at 4.0 GHz | 3.85 mA | 3.54 mA | 4.04 mA | |

At ff the coarse bank's end sets the low end. Code 15 free-runs at 1.9709 GHz at 5 ps, and 3.85 GHz needs 2.3% below it, while the low side holds 0.5%, so 3.85 GHz fails on codes 15 and 14 and the span stops at 3.88 GHz. The ff low side is the swing test, because divider I stays phase locked to -1.5% while its swing falls 2.3% between the windows at -1%.

The plate returns were res_high_po of the same size in the runs of the next section, where the off bank drew 77.9 uS at tt and divider I swung 0.78 V at code 0 (doc/notes/nqc_divider_pair-plate-resistor-value.md). Every operating point starts with source stepping (`noopiter gminsteps=0`), because on the extracted pair a Newton step can hand the kit's varactor an argument out of range for cosh, which voids a run (doc/notes/nqc_divider_pair-extracted-cosh.md). The bank's capacitance for the plate rows comes from the deck's own copies of its four MIMs, since the extracted pair's devices are renumbered (doc/notes/nqc_divider_pair-extracted-plate-probe.md).

The bench drives both injection ports with antiphase 0.5 V sinusoids through 100 ohm and loads the pair as nqc_top does, with the four output buffers into 150 fF and 10 fF of wire each and 5 fF of wire on each divider output outside the pair. Each divider node carries a 30 fF MIM inside nqc_divider_pair (doc/notes/nqc_divider_pair-buffer-load.md), and the drawn pair's wiring adds about 108 fF to each tank node, on which the pair is centred (doc/notes/nqc_divider_pair-extracted-tank-load.md). The Colpitts and fixed tank capacitors are MOS gate capacitors, and the load trim is MIM, so the dividers move with the VCO over corners. The divider's coarse step is larger than the VCO's relative band step, and the drawn bank's steps are uneven, so the tracking error grows away from the band code. The bench holds the VCO's band code for 4.0 GHz at each corner (from the model bench) to print the tracking error.

The coarse map is taken from free-running runs of 36 ns at fine 32, two codes a run. The first run has both dividers at the band code, and every run steps at most 5 ps. The second runs divider I with its bank off (code 0) and divider Q with its bank on (code 15), and gives the plate rows (benches/divider_plates.ctl). The rest map codes outward from the band code until code 8 and two codes beyond each end of the sweep are mapped (benches/divider_map.ctl). Because the map falls with the code, every input then gets the same nearest code and the same retry code as with all sixteen codes mapped, and the bench fails if a mapped code does not fall. This takes 7 runs at every corner, against 9 before.

The sweep runs in 30 MHz steps from 4.0 GHz and stops five steps out (span_steps), one step past each limit, so the span reaches at least 3.85 and 4.15 GHz at every corner. Each input gets the coarse code nearest half its frequency, and one retry with the next nearest code. Lock needs both dividers phase locked with at least 0.1 V peak to peak that does not fall by more than 2% between the last two 8 ns windows, over the 24 ns before the decision time (benches/divider_lock.ctl). The 4.0 GHz point runs 90 ns and gives the phase, swing and current rows over its last windows. Every other point first runs 55 ns, and a point that is not locked there runs again for 90 ns, so a point only fails on the full run. With `--at lock_check=1` every point runs both ways and the bench counts the decisions that differ.

The sustained range (sustained_low_pct, sustained_high_pct) is the plan's Divider lock per code. Both dividers sit on the band code at fine 32, and each injection port is driven through 250 ohm, half the parallel resistance of the VCO's coil at 4 GHz, at the VCO's least and greatest tank swing at that code over vctrl 0.4 to 1.4 V with the pair as its load (bench divider_drive). The source is raised 1.155 times against the drop into the injection input, and the bench prints the swing reached at inj_i. The input starts at twice each divider's own free-running frequency for 60 ns, with its swing rising over the first 15 ns, and then steps by 0.5% every 20 ns with its phase kept continuous, up to 4.5%. A step is held when the phase against the step's frequency moves by at most 0.03 cycle over the first 8 ns window and 0.01 cycle over the second, the differential swing is at least 1.0 V peak to peak (0.25 V peak a side, the buffer bench's smallest drive) and it falls by at most 2% between the windows (benches/divider_sustain.ctl). One run takes I down and Q up at the least swing and the other I up and Q down at the greatest, and each figure is the last step held from the centre, the worst of I and Q, as a share of the divider's own free-running frequency (benches/divider_reach.ctl).

The plate rows are the mean of each plate over the whole periods that the frequency count uses. The conductance is the power that flows from i_p and i_n into I's eight off plates (the MIM current times the plate voltage), over the mean square of v(i_p) - v(i_n). With res_high_po plate returns (22.4 kOhm at tt) the off bank loaded the tank and divider I's swing at code 0 was 17% lower than before the repair, so the returns are now res_xhigh_po (doc/notes/nqc_divider_pair-plate-resistor-value.md).

### Divider runs

These runs cut the bench's cost, on the schematic pair with res_high_po plate returns and the 10 fF wire estimates, with ideal 20 uA bias sinks. CPU is user plus system time of the whole `signoff sim` command, on a shared machine with two of these runs side by side and other work running, so it is only good to about 20%. Each run is `signoff sim signoff/nilquadclock.toml divider --corner C --out build/divider_cost/NAME -j 1`, with the options given. The "before" runs are the deck as it stood with the repaired pair (build/divider_cost/old, run as its own bench).

| Run (folder) | Corner | Deck | Transient runs | Simulated time | Time points | CPU |
|---|---|---|---|---|---|---|
| base_tt | tt | before | 20 | 1,314 ns | not counted | 789 s |
| base_ss | ss | before | 20 | 1,314 ns | not counted | 723 s |
| base_ff | ff | before | 20 | 1,314 ns | not counted | 662 s |
| new_tt | tt | this one | 18 | 892 ns | 68,948 | 326 s |
| new_ss | ss | this one | 21 | 1,127 ns | 86,727 | 323 s |
| new_ff | ff | this one | 18 | 892 ns | 77,083 | 418 s |
| check_ff, `--at span_steps=10 --at lock_check=1` | ff | this one | 47 | 3,133 ns | 289,069 | 1,422 s |
| check_ss, `--at span_steps=7 --at lock_check=1` | ss | this one | 39 (8 map runs) | 2,553 ns | 218,566 | 1,247 s |

At tt and ff the new deck chose the same coarse code at every input, reached the same decision at every point, and gave the same span, free-running and tracking figures as the old one. The phase, swing and current rows agree to within 0.02%, which is the spread of the operating point that each transient starts from. At ss the figures are the same too, and so is every code and decision except at 3.85 GHz. There, code 10 failed because divider Q had reached only 0.019 V peak to peak by 90 ns, and the retry on code 9 locked, so lock_low_ghz stays at 3.85. The old deck had passed code 10 with Q at 0.40 V and still growing 3% in 8 ns, and two scratch runs of the same 90 ns point gave 0.11 and 0.21 V. Divider Q starts slowly at that point, and its swing at 90 ns follows the numerical noise it starts from (doc/notes/nqc_divider_pair-slow-start-ss.md). In check_ff every one of the 19 points that ran both ways (55 ns at 20 ps and 90 ns at 10 ps) gave the same decision, including both codes at 3.76 GHz, which fail. check_ff was run before the count of differing decisions worked, so its count reads as an error in its log, and the comparison above is taken from the decisions it printed. In check_ss 4 of the 15 points that ran both ways differ, and each of them failed the short run and locked on the full one (4.15 and 4.21 GHz, 3.85 GHz on code 10 and 3.82 GHz), which the full rerun covers. No point locked on the short run and failed on the full one at either corner. In check_ss, 3.85 GHz on code 10 locked on the full run, as in the old deck, which again shows that the decision there follows the start.

The runs with `--at span_steps=10` sweep to 3.70 and 4.30 GHz and show how far the span really reaches. Every corner locks up to 4.30 GHz, the sweep's end.

| Run (folder) | Corner | Last input locked, low end | First input that fails, low end | CPU |
|---|---|---|---|---|
| span_tt (31 runs, 1,604 ns, 116,354 points) | tt | 3.70 GHz, the sweep's end | none | 662 s |
| span_ss (36 runs, 2,089 ns, 161,439 points) | ss | 3.82 GHz (code 10) | 3.79 GHz (codes 11 and 12) | 835 s |
| check_ff | ff | 3.79 GHz (code 15) | 3.76 GHz (codes 15 and 14) | 1,422 s |

The low end is therefore 40 MHz below the limit at ss and 70 MHz at ff, so ss rather than ff is the tighter corner. At ff the end of the coarse bank sets it, since 3.85 GHz already needs code 14. At ss the start of divider Q sets it. At 3.79 GHz on code 11, Q has reached only 0.062 V peak to peak by 90 ns and is still growing 45% in 8 ns, and on code 12 neither divider oscillates. Near this end the lock test passes dividers that are still growing (Q at 0.13 V and growing 63% in 8 ns at 3.82 GHz), so the ss low end depends on the run length (doc/notes/nqc_divider_pair-slow-start-ss.md).

### Divider fit (bench divider_fit)

The bench predicts the divider pair's locking range from a third-order fit of its core's transfer, with Rategh and Lee's equations 17 and 18 ("Superharmonic Injection Locked Oscillators as Low Power Frequency Dividers", section "Injection Locking"), and sets it against lock runs of the extracted pair. All figures are from `signoff sim signoff/nilquadclock.toml divider_fit --corner tt --out build/runs/fit_tt4` (extracted pair with the schematic coils, tt only), and doc/plots/divider_fit.png is drawn from that run by `make divider-fit` (scripts/plot_divider_fit.py).

The pair runs at the band code for 4.0 GHz at tt (coarse 8, fine 32) with the divider bench's loads: the coils, 5 fF of wire on each output and the four buffers' input stages. Both injection ports are driven in antiphase through 100 ohm, and the amplitude in the table is the source's. Four analyses come from the same netlist:

| Analysis | Deck | What it gives |
|---|---|---|
| Operating point and AC | benches/divider_fit_tank.sp | the core's bias, the incident amplitude at the lower gates per volt at the source (4 GHz), and the differential tank impedance from 1.2 to 2.8 GHz with the core at its bias |
| DC sweep | benches/divider_fit_sweep.sp | the current that one half of divider I draws from its tank node against its lower gate voltage, with the tail node held at its operating point as its bypass holds it at 2 and 4 GHz |
| Free-running transient, 40 ns | benches/divider_fit_free.sp | the pair's free-running frequency (the divider bench's count) |
| Lock transients | benches/divider_fit_lock.sp | the divider bench's lock decision (benches/divider_lock.ctl) at one amplitude and frequency |

The fit f(x) = a0 + a1 x + a2 x^2 + a3 x^3 is a least-squares cubic over 101 points, with x the lower gate's excursion from its bias, over the gate's own amplitude at the largest injection (0.7097 x 500 mV). The two halves of a divider drive its tank nodes in antiphase, so H_o, the impedance that one half's current meets, is half the differential impedance at its peak. Q is the peak's frequency over its half-power width. The prediction is centred on twice the free-running frequency, which is the paper's w_r, and V_i is the incident amplitude at the gate.

| Figure | Value |
|---|---|
| Lower gate, tail and tap bias | 1.002 V, 0.166 V, 0.885 V |
| Incident amplitude at the lower gates per volt at the source | 0.7097 |
| Fit span | plus and minus 0.3548 V |
| a0, a1, a2, a3 | 0.8439 mA, 5.484 mS, 6.147 mA/V^2, -8.894 mA/V^3 |
| Largest residual of the fit | 66.2 uA |
| Tank peak, H_o, Q | 2.00388 GHz, 1314.8 ohm, 13.72 |
| Free-running frequency | 2.00960 GHz |

Equation 17 bounds the detuning by |H_o a2 V_i / 2Q|, and the range ends where the term under the root of equation 18 turns negative on the better of the two phases. That term stays positive over the whole range at every amplitude (0.71 at 50 mV and 0.46 at 500 mV, where sin(phi) reaches 1), so equation 17 alone sets the prediction here.

Each end is searched from the predicted end. At 500 mV four runs a side halve the detuning until a run locks and then halve the bracket. Each smaller amplitude starts from its own predicted end scaled by the ratio of measured to predicted end found on that side at the amplitude above, and takes three runs a side at a factor of 1.5 before halving. The centre is taken as locked. The measured end is the midpoint of the last bracket, and a side on which no run or every run locked would be printed as an open bracket (none in this run). Lock runs last 40 ns at 5 ps, and 80 ns at 50 mV, where the pull-in is slower (doc/notes/divider_fit-search-bracket.md).

The gap is |W_p - W_m| / W_m of the range width, with W_p the predicted and W_m the measured width of the injection frequency range, and gap_max_pct is the largest over the six amplitudes. The specification's stretch row allows 25%.

| Amplitude | Predicted range | Predicted width | Low end, not locked and locked | High end, locked and not locked | Measured width | Gap |
|---|---|---|---|---|---|---|
| 50 mV | 3.9772 to 4.0612 GHz | 84.0 MHz | 3.9871, 3.9935 GHz | 4.0406, 4.0449 GHz | 52.5 MHz | 60.1% |
| 100 mV | 3.9352 to 4.1032 GHz | 168.1 MHz | 3.9621, 3.9735 GHz | 4.0649, 4.0763 GHz | 102.8 MHz | 63.5% |
| 200 mV | 3.8511 to 4.1873 GHz | 336.1 MHz | 3.9195, 3.9361 GHz | 4.1004, 4.1208 GHz | 182.8 MHz | 83.9% |
| 300 mV | 3.7671 to 4.2713 GHz | 504.2 MHz | 3.9084, 3.9306 GHz | 4.1300, 4.1521 GHz | 221.6 MHz | 127.6% |
| 400 mV | 3.6831 to 4.3553 GHz | 672.3 MHz | 3.8879, 3.9142 GHz | 4.1242, 4.1505 GHz | 236.3 MHz | 184.4% |
| 500 mV | 3.5990 to 4.4394 GHz | 840.3 MHz | 3.8616, 3.9142 GHz | 4.1242, 4.1768 GHz | 262.6 MHz | 220.0% |

gap_max_pct is 220.0% at 500 mV, so the stretch row divider_fit is missed and stays in signoff/pending. The brackets leave each measured width uncertain by up to 20% (plus or minus 52.5 MHz at 500 mV), which moves no gap below 25%. The prediction is 1.6 times the measured width at 50 and 100 mV and grows with the amplitude, because equation 17 is linear in V_i while the measured range flattens above 300 mV (doc/notes/divider_fit-prediction-wide.md).

The run took 1,287 CPU-s (21.5 CPU-minutes) against the 10 CPU-minutes of the plan's table, with two ngspice processes at a time. Its 39 transient runs (the free-running run and 38 lock runs) simulated 1,800 ns in 360,312 time points at a 5 ps step, 50 steps a cycle of the 4 GHz injection. The lock runs took 1,250 CPU-s, 372 s of it the six 80 ns runs at 50 mV. The operating point, AC and DC sweep took under 12 CPU-s. The decks use ngspice's default solver, because with KLU an 80 ns run at 50 mV stopped on a time step too small (doc/notes/divider_fit-klu-time-step.md).

### Output buffer (bench buffer)

| Figure | tt | ss | ff |
|---|---|---|---|
| Duty cycle, sel 0 | 50.07% | 50.19% | 50.02% |
| Duty cycle, sel 1 | 50.45% | 50.62% | 50.28% |
| Duty cycle at 0.25 V peak input | 50.39% | 50.44% | 50.25% |
| Input crossing to output, sel 0 | 204 ps | 249 ps | 156 ps |
| Output rise and fall, 10 to 90% | 90 and 67 ps | 105 and 87 ps | 76 and 50 ps |

Each input's gate sits on a divider tank node whose common mode is vdd, so it sees up to about vdd + 0.6 V. The two buffer inputs on a tank node load it with 12.3 fF at 2 GHz.

| Mismatch at tt, 40 samples | Sigma | Range |
|---|---|---|
| Duty cycle, sel 0 | 0.16% | 49.75 to 50.39% |
| Input crossing to rising output, sel 0 | 0.75 ps | 201.9 to 205.5 ps |
| Input crossing to falling output, sel 1 | 0.60 ps | 203.8 to 206.3 ps |

The first inverter sets most of the spread (doc/notes/nqc_output_buffer-mismatch.md).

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
| Up/down mismatch, vctrl 0.4 to 1.4 V | 0.36% | 0.57% | 0.32% |
| vctrl step from a 200 ps up and down pulse pair | -114 uV | -93 uV | -162 uV |
| Largest idle minus vctrl before a switch-over, phase-step run | 26 mV | 17 mV | 37 mV |
| Net charge error of the phase-step run | -0.7% | -4.0% | +2.1% |

Icp x R follows vdd by design (Icp = k vdd / R_rep with R_rep matched to the filter resistor), so it moves with the +-5% supply, and the plan's 5% budget for Icp x R holds only for Icp x R / vdd, which stays within 0.3% over the corners. The up/down matching loop is a slow trim (unity gain 9 to 126 kHz), and the replica buffer holds the idle node within about 40 mV of vctrl before every switch-over in a run of lone up and down pulses, where it drifted by 0.5 to 0.6 V before the repair. The trim resistor from the replica node to vctrl leaks the amplifier's offset into vctrl, a few nA, which doubles the pulse-pair step and is worth about 1 ps of static phase offset in the loop. The remaining net charge error at ss and ff is the pump's own up/down pulse asymmetry.

### Reference spur (bench pump)

The pump bench (benches/pump.py) takes the reference spur from vctrl's ripple with the PFD, charge pump, loop filter, vctrl window and VCO on transistors, all fed by nqc_bias. ref enters through 50 ohm with 50 ps edges. fb comes from nqc_feedback_divider, clocked at 2 GHz through 50 ohm with 35 ps edges, and both prescalers load ref and fb as in nqc_top. The VCO loads vctrl as in nqc_top. Its tank carries the coil, the wire estimates and a MIM of about 85 fF on each node in place of the divider pair's injection input, the stand-in of the vco bench and of the model bench's band runs. The VCO with the extracted pair and its output buffers costs about ten times the CPU of the VCO alone a time point (model bench).

The bench picks the band nearest 4.0 GHz at mid-supply from bands 8 and 9. Two open-loop runs of the VCO 50 mV either side of the lock point give the lock point, which is moved and run again if it falls outside the pair. Kvco is the loops' own, the local slope at the lock point of benches/model_vco.sp (the VCO with the extracted divider pair and the output buffers on its tank) at the band that the loops choose, from runs centred within 25 mV of the lock point (doc/notes/pump-kvco-off-centre.md). ref's edges are then placed against the feedback divider's own edge train. Short runs without the VCO find the offset at which the PFD and pump deliver no net charge a comparison, the pump's output current integrated over a reference period. The VCO's ripple on vctrl moves that charge, so ripple runs with the VCO then move fb until their own charge is within 0.2 fC (doc/notes/pump-vco-charge.md). A ripple run holds vctrl at the lock point for the first 20 ns while the VCO starts, releases it between two comparisons, lets one reference period settle and analyses the next four. The ripple must repeat: no harmonic may change from one period to the next by more than 5% of the largest, or by more than 20 uV where that is more, and a run that does not repeat is run again with four more periods (doc/notes/pump-ripple-repeat.md).

The ripple is vctrl's moving average over half a VCO period, which removes the 8 GHz ripple, less its moving average over one reference period, which removes drift and settling. Its components A_k at k times 125 MHz, for k = 1 to 16, give the spur at the VCO, 20 log10(Kvco A_k / (2 k f_ref)), and spur_dbc is the worst of them. The dividers halve the phase deviation, so the spur at the 2 GHz outputs is 6 dB lower. The 8 GHz ripple is twice the amplitude of vctrl's component at twice the VCO frequency, the largest over the analysed periods, each read from 1.5 ns after its ref edge to 1 ns before the next.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band and lock point, VCO with the stand-in load | 8, 1.036 V | 6, 0.819 V | 9, 0.899 V | |
| Kvco, loaded VCO at the loops' band and lock point | 76.04 MHz/V (band 8, 0.909 V) | 75.28 MHz/V (band 7, 0.905 V) | 62.39 MHz/V (band 9, 0.944 V) | |
| Secant of the stand-in VCO's two runs, not used | 88.31 MHz/V | 82.34 MHz/V | 71.28 MHz/V | |
| VCO in the ripple run | 4.00014 GHz | 3.99994 GHz | 4.00010 GHz | |
| PFD and pump without the VCO, net charge a comparison with ref and fb aligned | -1.00 fC | +1.28 fC | -15.90 fC | |
| PFD and pump without the VCO, offset of nil charge (fb lagging where positive) | +2.38 ps | -3.86 ps | +36.43 ps | |
| Charge that the VCO's ripple adds at that offset | -0.13 fC | +0.63 fC | +15.93 fC | |
| Static offset with the VCO on vctrl | +2.32 ps | -5.75 ps | +3.80 ps | |
| Net charge a comparison over the analysed periods | -0.160 fC | -0.009 fC | +0.025 fC | within 0.2 fC (bench) |
| Ripple at 125 MHz | 116.7 uV | 68.0 uV | 92.4 uV | |
| Spur at the VCO, worst harmonic | -89.00 dBc (125 MHz) | -93.77 dBc (125 MHz) | -92.75 dBc (125 MHz) | at most -42 dBc |
| Spur at the 2 GHz outputs | -95.02 dBc | -99.79 dBc | -98.77 dBc | |
| 8 GHz ripple on vctrl, peak to peak | 27.62 mV | 18.50 mV | 39.72 mV | |
| Largest change of a harmonic from one period to the next | 3.27 uV | 2.31 uV | 11.23 uV | 5% of the largest or 20 uV (bench) |

| Run record | tt | ss | ff |
|---|---|---|---|
| Runs | 2 band, 2 lock point, 1 loaded, 1 edge, 3 charge, 1 ripple | 2 band, 2 lock point, 3 loaded, 1 edge, 3 charge, 2 ripple | 2 band, 2 lock point, 2 loaded, 1 edge, 3 charge, 3 ripple |
| Simulated time, the last ripple run and all runs | 65.2 ns, 351.2 ns | 65.4 ns, 491.3 ns | 69.1 ns, 541.8 ns |
| Time points, the last ripple run and all runs | 27,758, 110,910 | 27,843, 153,812 | 29,406, 181,380 |
| CPU time, the last ripple run and the bench | 62 s, 234 s | 65 s, 454 s | 82 s, 511 s |

The figures are from `signoff sim signoff/nilquadclock.toml pump --corner C --out build/runs/pump2_tt` (ss and ff: build/runs/pump4_ss and pump4_ff), on the schematic blocks with the extracted pair in the loaded VCO runs, each bench with one ngspice process and the machine shared with other runs. The charge, ripple and static offset figures are the same as in the runs before the loaded VCO (build/runs/pump3_C), because the ripple deck and its lock point did not change. The VCO and ripple runs keep a 2.5 ps maximum step, 50 steps a cycle of the 8 GHz ripple, and the VCO runs keep it too so that trap integration slows the tank alike in both. The edge and charge runs, with 2 GHz as their highest frequency, keep 5 ps. The bench takes 3.9 to 8.5 CPU-minutes a corner against the plan's 2, because each ripple run costs about 70 CPU-s, the charge must be balanced with the VCO on vctrl, which takes three ripple runs at ff, and the loaded VCO runs cost about 70 CPU-s each.

Every corner meets the row by more than 45 dB. The harmonics at tt are nearly flat from 125 MHz to 2 GHz (117 to 124 uV), so the ripple is the short pulse of each comparison, not a net charge. A net charge of 0.2 fC a comparison is worth up to 35 uV at 125 MHz, so at these levels the spur is good to a few dB. At ss an earlier version of the bench, which stopped at the pump's own balance with +0.63 fC left, gave -86.84 dBc (build/runs/pump_ss).

The stand-in load on the ripple deck's tank is larger than what the drawn pair presents in oscillation. The loaded VCO locks band 8 at 0.909 V at tt, where the ripple deck locks at 1.036 V. At ss the ripple deck picks band 6 at 0.819 V, where the loops pick band 7 at 0.905 V, and the ripple is taken at band 6, because at band 7 the stand-in VCO locks at 1.294 V with its varactor near saturation (pump_vco_load in signoff/pending). The secant Kvco of the stand-in VCO (88.3 MHz/V) put the spur 1.3 dB higher at tt.

With the real fb edge the PFD and pump balance near zero offset at tt and ss, against +12.9 ps with the model bench's ideal 50 ps edge, and with the VCO's ripple on vctrl the static offset lies within 6 ps of zero at every corner. The lock bench's whole transistor loop at tt ends at a mean of 2.44 ps against this bench's +2.32 ps (doc/notes/loop-static-offset-fb-edge.md). The 8 GHz ripple lies at twice the VCO frequency, a harmonic of the carrier and not a reference sideband, and its effect on the loop is the charge that it adds a comparison.

The planted fault for this row (tests/faults/pump_hold_gate_swapped.patch) swaps the two gates of the pump's hold preset transmission gate, so that it conducts in lock and the preset divider pulls vctrl towards vdd. The loop cancels the leak, 23 uA at tt, with a lone down pulse of 0.7 to 0.9 ns, and the spur rises to -35.44, -36.85 and -33.00 dBc at tt, ss and ff. The down sink drawn at half width, the slip first planted, raises the spur only to -46.95, -53.72 and -46.10 dBc, inside the row, so the row does not catch it (doc/notes/pump-planted-fault.md).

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
| Input load, divider and dummy | 4.26 and 4.26 fF | 4.23 and 4.24 fF | 4.31 and 4.31 fF |
| ck_i to fb delay | 486 ps | 676 ps | 363 ps |
| fb_rst fall to fb rise, worst of five phases of ck_i | 0.077 ns | 0.090 ns | 0.065 ns |
| fb_rst fall to the count's first fb rise, five phases | 7.54 to 7.94 ns | 7.73 to 8.13 ns | 7.42 to 7.82 ns |
| Highest input frequency found | 6.5 GHz | 4.5 GHz | at least 7.0 GHz |

These figures are from `signoff sim signoff/nilquadclock.toml tspc --corner C --out build/runs/tspc_C` after the reset was added, on the schematic (48, 36 and 44 CPU-s). doc/blocks/nqc_tspc.md gives the reset's timing.

### Release retimer (bench retimer)

nqc_release_retimer passes nqc_control's hold and fb_rst to the pump and the feedback divider on the rising edge of ref. The logic registers both on clk, which rises about 4.3 ns after ref's rising edge, so they reach the retimer 5.3 to 6.9 ns after a ref edge in the routed logic (bench flow) and leave it one clock-to-Q after the next one. Each output comes from a static master-slave flop with transmission gates behind a two-inverter clock buffer. While en is low the flops hold hold set and fb_rst clear whatever ref and the inputs do, and they keep that state after en rises until the next rising edge of ref. Because the flops are static, a deck that holds ref low for tens of ns keeps the state that its start pins give the slave latches.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| en | input | low sets hold and clears fb_rst |
| ref | input | clocks both flops on its rising edge |
| hold_in, fb_rst_in | input | nqc_control's registered hold and fb_rst (top pins hold and fb_rst) |
| hold, fb_rst | output | the pump's hold and the feedback divider's rst |

The bench (benches/retimer.sp) drives ref through 50 ohm with 50 ps edges, and en, hold_in and fb_rst_in through 1 kohm with 100 ps edges, each change 5 ns after a ref edge. The outputs drive the charge pump's hold input and the feedback divider's rst input, with 5 fF of wire each. en is low until 15 ns, again from 86 to 95 ns with ref low and from 107 to 119 ns with ref high, and ref is held low from 46 to 90 ns. At the end hold_in falls 0.4 ns before the ref edge at 130 ns, which must take it, and fb_rst_in rises 0.1 ns after that edge, which must not. The clock-to-Q is taken from ref's mid-swing at the cell's pin to the output's.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| ref to hold falling (the release) | 137.7 ps | 174.1 ps | 109.9 ps | |
| ref to fb_rst falling (the release) | 128.0 ps | 161.4 ps | 103.0 ps | |
| ref to hold rising, to fb_rst rising | 156.2, 160.6 ps | 199.7, 205.3 ps | 123.9, 126.3 ps | |
| Clock-to-Q, worst of the four (clock_to_q_ns) | 0.161 ns | 0.205 ns | 0.126 ns | at most 0.4 ns (plan) |
| Fall time at the loads, 80 to 20%, hold and fb_rst | 35.4, 33.7 ps | 45.5, 43.1 ps | 28.2, 27.0 ps | |
| State from en held through ref edges and until the first ref edge after en rises (en_state_ok) | 1 | 1 | 1 | 1 |
| Input 0.4 ns before a ref edge taken at that edge (setup_ok) | 1 | 1 | 1 | 1 (the logic's constraints) |
| Input 0.1 ns after a ref edge left to the next edge (hold_ok) | 1 | 1 | 1 | 1 (the logic's constraints) |
| en's fall to the state from en, worst output | 376 ps | 515 ps | 273 ps | |
| Largest drift of the held state over 39 ns with ref low | 0.005 mV | 0.006 mV | 0.003 mV | |
| Supply current, clocked at 125 MHz and held | 14.1 uA, 3.7 nA | 13.8 uA, 17.8 nA | 14.5 uA, 1.7 nA | |
| ref input capacitance | 5.12 fF | 5.08 fF | 5.17 fF | |

The figures are from `signoff sim signoff/nilquadclock.toml retimer --corner C --out build/runs/ret_C`, on the schematic. Each run of the bench as it was then simulated 115 ns in 23,160 time points (trap integration, 5 ps maximum step) and took 17, 17 and 21 CPU-s at tt, ss and ff, signoff included. The setup and hold rows come from the bench with the two input changes added (build/runs/ret_setup_C), which simulates 141 ns in 28,420 time points at ss and took 21.7 CPU-s at tt, and which repeats every other figure of the table to its last digit. The model bench measures the release delay again in its own deck (benches/model_retimer.sp) with the same loads, as the later of the two falling outputs, and gives it to the loop model as retime_delay.

### Quadrature detector (bench detector)

One detector at exact quadrature, its four clocks from pulse sources with 50 ps edges through 150 ohm into 155 fF each, without mismatch (`signoff sim signoff/nilquadclock.toml detector --corner C`, schematic, runs build/runs/det_g_tt, det_g_ss and det_g_ff). The pass error is where one chopped pass ends, from 90 degrees, and the null error is the mean of the two passes' ends.

| Figure | tt | ss | ff |
|---|---|---|---|
| qerr at 88 and 92 degrees, chop 0 | 0, 1 | 0, 1 | 0, 1 |
| qerr at 88 and 92 degrees, chop 1 | 1, 0 | 1, 0 | 1, 0 |
| Averaged difference per degree, chop 0 and chop 1 | 20.5, -20.6 mV | 26.3, -26.3 mV | 23.6, -23.6 mV |
| Averaged difference at 90 degrees, chop 0 and chop 1 | 0.16, 0.24 mV | 0.28, 1.16 mV | 0.15, 0.16 mV |
| Comparator threshold, hysteresis, changes of decision in a 4 mV sweep | 0 mV, 0 mV, 1 | 0 mV, 0 mV, 1 | 0 mV, 0 mV, 1 |
| Pass error, worse of the two | 0.012 deg | 0.044 deg | 0.007 deg |
| Null error after both passes | 0.002 deg | 0.017 deg | under 0.001 deg |
| Null shift with ck_i at 51% duty | 0.08 deg | 0.30 deg | 0.18 deg |
| order with Q lagging (chop 0, chop 1) and leading | 0, 0, 1 | 0, 0, 1 | 0, 0, 1 |
| Input capacitance of each clock port, largest and smallest over both chop states | 38.7, 38.7 fF | 40.4, 40.4 fF | 36.8, 36.8 fF |
| Supply current | 2.94 mA | 2.77 mA | 3.07 mA |

### Quadrature detector over mismatch samples (make detector-mismatch)

`make detector-mismatch` runs the detector bench above with the kit's mismatch over the tool's fixed samples (seeds 1 to 10 at tt, 1 to 5 at ss and ff), two processes at a time, and fails on any sample whose null error exceeds 0.5 degree or whose pass error exceeds 1.5 degrees, or that gives no figure. The limits are the plan's: 0.5 degree is the quadrature budget's share for the detector, and 1.5 degrees keeps both passes inside the SAR's range. Every sample is listed, on the schematic, from the run of this landing (build/detector_mismatch). Pass nulls are signed, in degrees of I-to-Q spacing.

| Sample | Pass null, chop 0 | Pass null, chop 1 | Comparator threshold | pass_error_deg | null_error_deg | Verdict |
|---|---|---|---|---|---|---|
| tt 1 | +0.17 deg | -0.07 deg | -4 mV | 0.17 | 0.05 | met |
| tt 2 | -1.19 deg | +1.34 deg | 0 mV | 1.34 | 0.08 | met |
| tt 3 | -0.05 deg | +0.04 deg | 0 mV | 0.05 | 0.00 | met |
| tt 4 | +0.13 deg | +0.03 deg | 0 mV | 0.13 | 0.08 | met |
| tt 5 | +0.21 deg | -0.48 deg | 8 mV | 0.48 | 0.14 | met |
| tt 6 | -0.03 deg | -0.17 deg | -4 mV | 0.17 | 0.10 | met |
| tt 7 | +1.62 deg | -0.99 deg | 4 mV | 1.62 | 0.31 | missed (pass) |
| tt 8 | -0.05 deg | +0.25 deg | 4 mV | 0.25 | 0.10 | met |
| tt 9 | -1.66 deg | +0.94 deg | -4 mV | 1.66 | 0.36 | missed (pass) |
| tt 10 | -0.04 deg | +0.13 deg | -8 mV | 0.13 | 0.05 | met |
| ss 1 | +0.46 deg | -0.31 deg | -4 mV | 0.46 | 0.08 | met |
| ss 2 | -1.41 deg | +1.53 deg | 0 mV | 1.53 | 0.06 | missed (pass) |
| ss 3 | -0.18 deg | +0.18 deg | 0 mV | 0.18 | 0.00 | met |
| ss 4 | +0.31 deg | -0.15 deg | 0 mV | 0.31 | 0.08 | met |
| ss 5 | +0.39 deg | -0.68 deg | 8 mV | 0.68 | 0.14 | met |
| ff 1 | +0.18 deg | -0.12 deg | -4 mV | 0.18 | 0.03 | met |
| ff 2 | -0.92 deg | +1.07 deg | 0 mV | 1.07 | 0.07 | met |
| ff 3 | -0.05 deg | +0.04 deg | 0 mV | 0.05 | 0.00 | met |
| ff 4 | +0.05 deg | +0.07 deg | 0 mV | 0.07 | 0.06 | met |
| ff 5 | +0.19 deg | -0.46 deg | 8 mV | 0.46 | 0.14 | met |

The run missed pass_error_deg in three of the twenty samples (1.62 and 1.66 degrees in tt samples 7 and 9, 1.53 degrees in ss sample 2), met it in every ff sample, and met null_error_deg in every sample (worst 0.36 degree). CPU time (user and system, signoff included) was 1,483 s for the ten tt samples, 726 s for the five ss samples and 810 s for the five ff samples, about 151 s a sample. The input capacitance differs between the largest and smallest of the eight port and chop-state readings by at most 0.2 fF in every sample.

### Bias (bench bias)

| Figure | tt | ss | ff |
|---|---|---|---|
| Each of nine outputs | 20.09 uA | 19.93 uA | 20.45 uA |
| Spread of the four buffer outputs | below 0.01% | below 0.01% | below 0.01% |
| Start-up from 10 us and 100 ns supply ramps | both start | both start | both start |

At the crossings of the specification's ranges the current moves from 13.05 uA (ss, 1.71 V, -40 C) to 32.3 uA (ss devices with low R and C). doc/crossings.md gives every block's figures at the four crossings (`make crossings`), with each block biased at that current. The output buffer, the VCO's low end, the dividers' tracking, the pump's mismatch, the bias start-up and the loop bench fail or miss a budget at one or more crossings, and each is listed in signoff/pending.

## Divider pair, drawn

layout/nqc_divider_pair.tcl draws nqc_divider_pair in Magic from the kit's device generators (`make layout`). Every device size sits in one table at the top of the script. Each divider is drawn outwards from its tank's axis, with the left half an exact mirror of the right. The four coarse switches are stacked on the axis and send their plates to mirror places on either side, the lower devices are interdigitated across the axis, the gate-bias resistor sits beside the tail, and the coupling MIM sits on the axis with the gate node dropped straight to the lower gates and inj leaving from the top edge (the bottom edge for Q). A contacted substrate strip on vss runs between I and Q, and the kit's diodes sit on the four coarse trim inputs. The Colpitts devices stay mirrored 66 um apart, because interleaving them raised each tank node from 108 to 147 fF. The coils stay outside as pi models.

![Divider pair layout](plots/nqc_divider_pair_layout.png)

| Figure | Value | Run |
|---|---|---|
| Area | 77,704 um2 (75,860 um2 with the 8 um fixed gate capacitor) | CI run of this landing, analog configuration |
| Each tank node (i_p, i_n, q_p, q_n), wiring | 108.3 to 108.8 fF | `make layout-caps`, from signoff's capacitance-only extraction |
| Each Colpitts source node (s_p, s_n), wiring | 128.9 to 129.4 fF | `make layout-caps` |
| Coarse-bank plates, p and n of a bit | 45.9 and 44.7 fF (bit 9), 38.2 and 36.6 (8), 31.7 and 31.8 (7), 25.1 and 25.1 (6) | `make layout-caps`, which fails over 2 fF |
| Injection gate node g, injection track inj | 64.3 and 11.6 fF (71.4 and 34.6 fF before the redraw) | `make layout-caps` |
| Injection input at 4 GHz, small signal at the operating point | 68.9 fF (95.3 fF before the redraw, 32.3 fF on the schematic) | AC run of the pair alone at tt, before the bias and bank changes, not committed |
| Antenna violations, Magic's antennacheck | 0 (8 before the diodes) | `make antenna` |
| Varactor well taps with licon | 48 of 48, on 24 varactors | `make varactor-taps` |
| DRC | Magic reports licon.16 on each of the 24 varactors, as on the kit's lone cap_var_lvt (`make varactor-alone`); open as a 'tool:' row in signoff/pending (doc/notes/nqc_divider_pair-layout-varactor-drc.md) | build/runs/pair_checks2 |
| LVS | circuits match uniquely, 164 devices in each netlist | build/runs/pair_checks2 |

The coarse MIMs are 7.18, 5.08, 3.59 and 2.54 um square, so that a coarse code moves the dividers by about 1.3 times the VCO's relative band step rather than 1.6 times (doc/notes/nqc_divider_pair-coarse-step-band-search.md). The tank's fixed capacitance is the gate capacitor Mo (27 um, 10 fingers), with the output MIM at 2 um, so that the dividers' free-running frequency moves less over the corners than with the 6.5 um load MIM (doc/notes/nqc_divider_pair-tracking-gate-cap.md). The lower gates are biased about 0.1 V above the tail diode (Rc of 2 um) with a 110 um tail (doc/notes/nqc_divider_pair-locking-margin.md). The VCO's fixed MIM is 14.86 um square for the redrawn pair's injection input (doc/notes/nqc_vco-redrawn-pair-load.md).

## Outputs (bench outputs)

The outputs bench (benches/outputs.py with benches/outputs.sp) drives the extracted divider pair from nqc_vco's tank, with the four output buffers into 150 fF, the feedback divider and its dummies, the detector and nqc_bias, one ngspice process a corner and mismatch sample. The runs of each process are:

| Run | What it does |
|---|---|
| comparator | the detector's comparator with its averaged inputs forced to 17 levels from -120 to +120 mV, once in each chop state |
| band | a start at each band tried, the VCO measured from 3.5 to 7.5 ns, and one band step towards the window while the vctrl needed for 4.0 GHz lies outside 0.5 to 1.3 V |
| main | the last start carried on at the vctrl for 4.0 GHz, the I/Q order read from 8.5 to 12.5 ns, divider I's fine code stepped to 32, 16 codes towards the null and then near it, the trimmed code loaded, and ck_i pushed to 51% duty (the R1 case, its first push sized by the corner's gain), with chop toggling every 3 ns, 6 ps steps |
| free | the dividers free-running with the VCO off, at the band that the sample ends on, 10 ns at 10 ps |

The first band of each corner is the model bench's lock band (8, 7 and 9 at tt, ss and ff). Each chop state's SAR pass runs on that state's readings against the comparator's decisions in that state. The rounded mean of the two end codes is loaded, and the final half-LSB move is taken where both states agree, as in nqc_control. The error after trim is the larger of the I-to-Q and Ibar-to-Qbar rising-edge errors at that code, each the settled value of an exponential fitted cycle by cycle. Before trim is fine code 32. The detector's null is the mean of the two passes' nulls, interpolated through the three codes read. Each divider's detuning is its free-running frequency against half the VCO's, at the band that the sample ends on. A run stops where a divider's differential swing falls below 0.1 V peak to peak (a quench), and where the R1 push ends more than 0.2 point from 51%. The notes outputs-band-search.md, outputs-chop-toggle.md, outputs-order-at-ff.md and outputs-r1-push.md in doc/notes/ give the reasons for these steps.

The figures below are from the extracted pair, run at each corner with `signoff sim signoff/nilquadclock.toml outputs --corner C -j 3 --out build/runs/o6_C` (nine runs side by side on 8 cores), which also runs the corner without mismatch (nominal). Errors are in degrees, positive where Q or Qbar comes late. Before trim is fine code 32, and the null is in fine codes. Detuning is each divider's free-running frequency against half the VCO's, at the band the sample ends on.

| Corner, sample | Band (steps) | Detuning I, Q (%) | Before trim, I to Q and Ibar to Qbar | Trim code | After trim, I to Q and Ibar to Qbar | Error after trim | Detector's null, pass 0, pass 1 and mean |
|---|---|---|---|---|---|---|---|
| tt nominal | 8 (0) | -0.51, -0.22 | -0.79, -0.75 | 29 | -0.14, -0.10 | 0.14 | 30.2, 28.9, 29.5 |
| tt 1 | 8 (0) | -0.53, -0.19 | -1.63, -0.67 | 29 | -1.17, -0.26 | 1.17 | 28.4, 28.6, 28.5 |
| tt 2 | 8 (0) | -0.67, -0.42 | -0.45, +1.30 | 33 | -0.77, +1.04 | 1.04 | 32.8, 34.3, 33.5 |
| tt 3 | 8 (0) | -0.71, -0.35 | -3.46, -0.53 | 26 | -1.44, +1.60 | 1.60 | 26.0, 25.7, 25.9 |
| tt 4 | 8 (0) | -0.38, -0.15 | -1.90, -0.37 | 28 | -1.80, -0.24 | 1.80 | 23.4, 32.2, 27.8 |
| tt 5 | 8 (0) | -0.41, -0.08 | -3.52, -1.29 | 24 | -0.78, +1.48 | 1.48 | 25.5, 22.7, 24.1 |
| ss nominal | 7 (0) | -1.51, -1.11 | -0.18, -0.24 | 32 | -0.24, -0.16 | 0.24 | 28.0, 36.2, 32.1 |
| ss 1 | 7 (0) | -1.50, -1.08 | -0.77, +0.74 | 32 | -0.78, +0.66 | 0.78 | 27.7, 37.9, 32.8 |
| ss 2 | 7 (0) | -1.63, -1.27 | +0.26, +1.76 | 36 | -1.02, +0.65 | 1.02 | 32.2, 40.9, 36.5 |
| ss 3 | 7 (0) | -1.61, -1.15 | -3.38, -0.56 | 26 | -1.65, +1.58 | 1.65 | 27.4, 24.7, 26.0 |
| ss 4 | 7 (0) | -1.39, -1.06 | -1.67, +0.90 | 21 | +1.58, +4.21 | 4.21 | -7.3, 41.1, 16.9 |
| ss 5 | 7 (0) | -1.41, -0.98 | -3.00, -0.91 | 26 | -1.42, +0.76 | 1.42 | 25.8, 25.9, 25.8 |
| ff nominal | 9 (0) | stopped | | | | | |
| ff 1 | 10 (1) | +0.41, +0.60 | -2.55, -1.44 | 27 | -0.83, +0.29 | 0.83 | 26.4, 28.4, 27.4 |
| ff 2 | 9 (0) | +1.08, +1.12 | -0.61, +0.99 | 32 | -0.21, +1.31 | 1.31 | 30.3, 34.0, 32.2 |
| ff 3 | 8 (1) | stopped | | | | | |
| ff 4 | 9 (0) | stopped | | | | | |
| ff 5 | 9 (0) | stopped | | | | | |

The complement skew is the spacing from a rising edge to its complement's rising edge less 180 degrees, at fine code 32: at the dividers' tank nodes (differential crossings) and at the buffer outputs. The duty is untrimmed, and the R1 case pushes ck_i to 51%.

| Corner, sample | Complement skew, dividers I and Q | Complement skew, outputs I and Q | Duty, lowest to highest (%) | R1 case, ck_i duty | CPU |
|---|---|---|---|---|---|
| tt nominal | -0.03, -0.03 | -0.93, -0.55 | 49.52 to 50.05 | 51.01% | 379 s |
| tt 1 | +0.06, -0.01 | -0.60, +0.22 | 49.67 to 50.33 | 51.01% | 323 s |
| tt 2 | -0.03, -0.07 | -1.43, +0.86 | 49.23 to 49.99 | 51.01% | 327 s |
| tt 3 | -0.12, -0.12 | -3.15, +0.34 | 49.23 to 50.25 | 51.01% | 362 s |
| tt 4 | -0.02, -0.05 | -0.76, +1.16 | 49.46 to 49.97 | 51.02% | 395 s |
| tt 5 | -0.05, +0.04 | -1.69, +0.74 | 49.38 to 50.14 | 51.01% | 397 s |
| ss nominal | -0.07, -0.07 | -2.14, -1.40 | 48.73 to 49.95 | 51.01% | 342 s |
| ss 1 | +0.04, -0.06 | -1.67, -0.07 | 48.91 to 50.21 | 51.01% | 302 s |
| ss 2 | -0.06, -0.10 | -2.71, -0.01 | 48.45 to 50.01 | 51.02% | 309 s |
| ss 3 | -0.15, -0.15 | -4.51, -0.48 | 48.38 to 50.10 | 51.03% | 295 s |
| ss 4 | -0.06, -0.07 | -2.48, +0.88 | 48.60 to 49.86 | 50.98% | 353 s |
| ss 5 | -0.09, -0.01 | -2.44, +0.18 | 48.62 to 49.97 | 51.03% | 353 s |
| ff nominal | stopped | | | | |
| ff 1 | +0.05, +0.00 | +0.30, +1.40 | 49.62 to 49.85 | 50.99% | 470 s |
| ff 2 | -0.00, -0.01 | -1.08, +0.54 | 49.28 to 49.97 | 50.99% | 370 s |
| ff 3 | stopped | | | | |
| ff 4 | stopped | | | | |
| ff 5 | stopped | | | | |

The error after trim meets 1.5 degrees in both runs without mismatch that were judged (0.14 deg at tt, 0.24 deg at ss) and in 9 of the 13 judged samples. It misses in tt samples 3 and 4 (1.60 and 1.80 deg) and ss samples 3 and 4 (1.65 and 4.21 deg). At ff the run without mismatch and samples 3, 4 and 5 stop on readings that do not fall with the code. doc/notes/outputs-quadrature-after-trim-misses.md traces the misses to three causes.

- The trim moves ck_i and ck_ib together, so half the difference of the I and Q outputs' complement skews stays after trim. The dividers' own skew is within 0.15 deg in every run, and the buffers give the whole difference, -0.82 to -3.49 deg over the tt samples and -1.60 to -4.03 deg over the ss samples. In tt and ss sample 3 half of it is above 1.5 deg.
- At ff the dividers free-run about 1.1% above the VCO's half frequency, where the divider bench finds 1% of sustained range below the free-running frequency (divider_lock_per_code), so their phase follows the VCO's drift more than the fine code.
- In ss sample 4 the readings' settling after each chop toggle (about 0.33 ns) was extrapolated with the edges' 2.7 ns, and pass 0's null came out at code -7.3.

The main run's 6 ps step is 42 steps a cycle of the VCO, so it stands beside a run at 3 ps at tt without mismatch (build/runs/out3p_tt, extracted pair, 346 CPU-s). There the error after trim reads 0.164 against 0.14 deg, the trim code stays 29 and the duty 49.52 to 50.05%, so no printed figure moves by more than a tenth of its row's margin (doc/notes/benches-steps-per-cycle.md). The duty lies within 48.38 to 50.33% in every judged run, inside 48 to 52%. No run quenched or stopped on its band. ff sample 1 stepped from band 9 to 10 and sample 3 from 9 to 8. The CPU times are from runs sharing the machine with other work, and each run's four ngspice stages took about 44 s (free), 68 s (comparator), 37 s (band) and 175 s (main) in tt sample 1.

## Run records

Each bench runs one corner a process, one thread a simulation. CPU time is for one corner.

| Bench | What runs | Simulated time and time points | CPU time |
|---|---|---|---|
| vco | 32 runs, every band at 0.4 and 1.4 V | 32 x 20 ns | 331 s at tt (earlier run) |
| divider | free-running runs for the coarse map, lock search at each input, two sustained-range staircases (models configuration only), extracted pair, KLU, 5 ps step | 1,368 ns in 21 runs (273,901 points) at tt, 1,288 ns in 21 runs (257,917 points) at ss and 1,643 ns in 24 runs (328,946 points) at ff in the models configuration | 901 s (tt), 826 s (ss) and 978 s (ff) in the models configuration, two runs side by side (build/runs/div5_C), against the table's 15 minutes a corner; in the analog configuration 19 runs, 928 ns and 185,760 points in 590 s at tt, 19 runs, 928 ns and 185,788 points in 526 s at ss and 22 runs, 1,163 ns and 232,790 points in 670 s at ff (build/runs/pair5_C), against its 8 minutes |
| charge_pump | DC rows, two transients | 100 ns and 3.5 us | 88 s at tt (earlier run) |
| model | nine block runs and Icarus | 14 to 37 ns each, at most 7,426 points | 169, 264 and 300 s at tt, ss and ff (CI run) |
| loop | measurements, two 35 ns pre-runs, settling run of 128 cycles in the phase domain at 10 ps, ten-cycle run on the whole transistor top | 1,017.7 ns (103,315 points) and 87.4 ns (17,622 points) at tt | 976 s (tt), 1,071 s (ss) and 1,380 s (ff) alone (build/runs/loop1_tt, loop1_ss and loop2_ff) |
| lock | measurements, 34 ns pre-run, loop run | 34 ns (6,815 points), then 327.3 ns (65,964 points) | 184 s for the pre-run, 1,951 s for the loop run and 176 s of block measurements, 2,312 s in all (build/runs/lock2_tt) |
| model, divider staircase | the divider bench's tracking run and both staircase runs at 5 ps, one ngspice process (build/runs/mod6_C) | 476 ns (95,342 points) at tt, 396 ns (79,321 points) at ss, 516 ns (103,360 points) at ff | 271 s of 398 s for the whole bench at tt, 243 of 478 s at ss and 306 of 531 s at ff, against the table's 4 minutes a corner |
| acquire | block measurements and ten phases of ck_i on the whole top from hold release, outside CI | 44.0 to 44.4 ns a run, 8,898 to 8,973 points | 2,973 s (tt), 3,161 s (ss) and 2,897 s (ff), three ngspice processes at a time (build/runs/acquire_C) |
| pump | band and lock-point runs of the VCO, loaded VCO runs for Kvco, an edges pre-run, charge runs without the VCO and ripple runs with it | 351 to 542 ns in all, 110,910 to 181,380 points, the last ripple run 65 to 69 ns at 2.5 ps (about 28,000 points) | 234 s (tt), 454 s (ss) and 511 s (ff) (build/runs/pump2_tt, pump4_ss and pump4_ff) |
| retimer | one run | 141 ns, 28,420 points | about 22 s |
| flow | the stock OpenROAD flow from synthesis to DRC, 2 threads, no simulation | | 389 s (CI run) |
| outputs | comparator, band, main and free-running runs, one process a sample | 280 ns (about 3,090 points), 7.5 ns a band tried (about 1,280 points), 52.5 ns at 6 ps (about 10,200 points), then 10 ns (about 1,070 points) | 249 to 441 s a judged sample, 1,800, 1,653 and 2,151 s for the six runs at tt, ss and ff (build/runs/fin_tt, fin_ss and fin_ff, with other runs on the machine); the figures above, from the runs before this order and the single push, are the same to the last printed digit apart from the R1 case |
| logic | reset test and 40 cases in Icarus | up to 200 us each | 99 s on two cores (build/runs/logic_end) |
| detector | runs at 90, 88 and 92 degrees and with ck_i at 51% duty, chop raised at 85 ns, a short order run with Q leading, and the comparator sweep with the 2 GHz clocks stopped | 4 x 184 ns, 12 ns and 417 ns | 152 s (tt), 151 s (ss) and 162 s (ff) (build/runs/det_g_*); 3,019 s for the 20 mismatch samples of make detector-mismatch |

The CI run of commit bcdf81e (a clean clone with an empty HOME) took 87 minutes and 555 CPU-minutes on 8 cores (/usr/bin/time, user 33,131 s and system 179 s), both configurations side by side, against 70 minutes and 462 CPU-minutes in the run of the earlier landing (commit 1886606) and the plan's table of 310 CPU-minutes. Both configurations ended SIGNOFF OPEN and the faults check caught every planted fault. Its benches printed the same figures as the runs named in the tables above. The loop, model, divider_fit, pump and flow benches took 10 to 31% more CPU than in the earlier run (loop 1,458, 1,542 and 1,771 s, model 1,049, 664 and 793 s, divider_fit 2,033 s, pump 315, 565 and 678 s, flow 461 s), the lock bench 4% less (2,488 s), and the outputs runs 257 to 417 s each against 267 to 395 s. The faults took 1,317 s of the run's wall time. CI is over the plan's table, which is listed in signoff/pending (cpu_budget).

## Not yet measured

The VCO and charge-pump CPU times above are from earlier runs, and the crossings in doc/crossings.md were not run again on the drawn pair, apart from the pump bench at ss_rc_low. signoff/pending lists each open item with its reason.
