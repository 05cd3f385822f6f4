# nilquadclock datasheet

nilquadclock generates four 2.0 GHz clocks (ck_i, ck_q, ck_ib, ck_qb) in SKY130 at 1.8 V for a four-way time-interleaved ADC that samples on their rising edges. A 125 MHz integer-N charge-pump PLL locks a 4.0 GHz LC VCO (N = 32). The VCO's tank nodes drive two superharmonic injection-locked dividers in antiphase, so their 2.0 GHz outputs fall in quadrature. Each divider is a differential cascode Colpitts oscillator injected at the gates of its lower devices. CML-to-CMOS buffers drive the four outputs into 150 fF each.

The divider pair is drawn, and its own section gives its figures on the extracted netlist. Every other circuit figure comes from the schematic, simulated in ngspice 45 with the kit's models, junction areas on every MOSFET and estimated wire loads. Bandwidth, phase margin and calibration timing come from the model, whose parameters the model bench measures on the schematic at the same corner, and each table says which. No random jitter is given, because the noise budget is not built yet.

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

The whole loop runs on transistors at tt in the lock bench (benches/lock.py, `make lock`), with the codes that a calibration would load given as DC levels: band 8, coarse trims 8, fine trims 32, iq_swap 0 and wide 1. The bench first finds the lock point as the band search and acquire would. Two open-loop runs hold vctrl at 0.85 and 1.05 V and measure the feedback frequency, and vctrl and the filter's C1 start at the interpolated voltage for exactly 125 MHz. A third run at that voltage gives the feedback edges with the reference held low. The first feedback edge comes late while the oscillators start, so the reference's first three edges are placed 70 ps ahead of the pre-run's first three feedback edges, and the rest follow at the reference period. The reference enters through 50 ohm with 50 ps edges, and each output drives 150 fF.

| Figure | Value | Limit |
|---|---|---|
| Lock point found (vctrl) | 0.975 V | 0.4 to 1.4 V |
| Kvco from the two open-loop runs | 85.6 MHz/V | |
| Start-up shift of the first feedback edge | 54.6 ps | |
| Phase error at the first edge pair | 69.6 ps | at least 50 ps |
| Reference cycles | 41 | at least 40 |
| REF-to-FB error, peak to peak over the last 8 cycles | 0.21 ps | at most 10 ps |
| REF-to-FB error, mean magnitude over the last 8 cycles | 8.6 ps | at most 50 ps |
| Supply power over the last 8 cycles | 25.9 mW | at most 40 mW |
| Model against the loop on the phase step, largest gap | 5.9% of the initial error | at most 20% |

| Run record | Value |
|---|---|
| MOSFETs | 568 |
| Simulated time, loop run | 323 ns, plus 2 x 48 ns open-loop and 34 ns start runs |
| Integration | trap, 5 ps maximum step |
| Time points, loop run | 65,080 |
| CPU time, all four runs | 3,134 s, plus 208 s of block measurements (CI run, eight benches side by side) |

The figures are from the lock bench in the CI run of this landing, on the schematic. The phase error falls from 69.6 ps with no ringing, lies within 10 ps after about 180 ns, and ends between 8.5 and 8.7 ps over the last eight cycles (doc/plots/lock_tt.png). The loop settles with the feedback edge lagging, because the PFD and pump deliver a net down charge of about 5 fC a comparison with aligned inputs, which a static error of about 13 ps cancels. Before the pump repair the loop rang at about 6 MHz after the start (7.9 ps peak to peak over the last eight cycles), with the behavioural oscillator too, and from a lagging reference it did not settle. The cause was the pump's idle node, which drifted up to 120 mV from vctrl while the up/down matching loop chased vctrl, and whose charge the switches shared into vctrl at every switch-over (doc/notes/nqc_charge_pump-idle-drift.md). vctrl also carries about 30 mV peak to peak of ripple at twice the VCO frequency, which comes back from the tank through the varactor wells, and is listed in signoff/pending.

The lock bench also runs the model bench's block measurements at tt and compares the SystemVerilog loop model, started from the measured state at the first edge pair, with this run (lock_model). The gap was 117.5% with the reference placed on the steady feedback edge train and 24% with it placed on the pre-run's edges, and it is 5.9% with the pump's measured net charge in the model (doc/notes/lock-model-start-and-static-offset.md).

The behavioural variant of the same bench (`signoff sim signoff/nilquadclock.toml loop_behavioural --corner tt`) replaces the VCO, the dividers and their coils with model/nqc_oscillator_bhv.spice and keeps every other block on transistors. After the pump repair it ends at 0.83 ps peak to peak and 3.6 ps mean over the last eight cycles with the reference 70 ps ahead, and at 0.86 ps and 16.5 ps with it 70 ps behind, where the error overshoots to +17 ps and is still returning at the 41st cycle. Both runs took about 1,600 s of CPU on a loaded machine.

## Loop at every corner (bench loop)

The loop bench (benches/loop.py) takes the corner's block figures from the model bench's measurements, then runs two loops. The settling run uses the behavioural VCO and dividers fitted to the measured band curve, with every other block on transistors, and starts with the reference 60 ps behind the feedback edge train. The ten-cycle run is the whole transistor top, started in lock at the band and vctrl that the corner's own VCO measurement gives for 4.0 GHz, with the reference 8 ps behind. hold_correction is 1 where the vctrl steps at the edge pairs follow the pairs' errors with the right sign and a gain (slope times C2) within a factor of two of the measured pump current. The SystemVerilog models, fitted in the same run, start from the settling run's measured state at its first edge pair, and the gap is the largest difference of the two error sequences as a share of the initial error. The figures are from `signoff sim ... loop --corner C`, on the schematic.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band and vctrl for 4.0 GHz | 8, 1.005 V | 6, 0.692 V | 9, 0.918 V | |
| Settling run, initial error | 60.3 ps | 60.2 ps | 60.3 ps | at least 50 ps |
| Settling run, peak to peak over the last 8 cycles | 1.93 ps | 4.36 ps | 6.00 ps | at most 10 ps |
| Settling run, mean magnitude over the last 8 cycles | 17.9 ps | 8.7 ps | 20.7 ps | at most 50 ps |
| Ten-cycle run, VCO cycles per reference cycle | 31.983 | 31.998 | 31.993 | 31.9 to 32.1 |
| Ten-cycle run, fitted pump gain against the measured Icp | 441 against 402 uA | 133 against 324 uA | 501 against 506 uA | within a factor of 2 |
| Ten-cycle run, correction of the right sign | 1 | 0 (missed) | 1 | 1 |
| Model against the settling run | 12.3% | 29.2% (missed) | 9.0% | at most 20% |
| Simulated time and time points, settling and ten-cycle runs | 250 ns, 25,425; 82.5 ns, 16,635 | 251 ns, 25,449; 84.7 ns, 17,087 | 256 ns, 26,725; 88.7 ns, 17,888 | |
| CPU time of the bench | 1,962 s | 1,983 s | 2,428 s | 600 s (plan) |

The figures are from the loop bench in the CI run of this landing, on the schematic (the settling run with the behavioural oscillator and dividers). The divider pair now holds its swing in the whole top at ss, and the ten-cycle run counts 32.00 cycles there (doc/notes/loop-ss-feedback-stall.md). At ff the whole top solves only by ngspice's transient operating point, and the decks hold their start state with switches and start a forced pre-run and its free run from one operating point (doc/notes/loop-ff-operating-point.md). At ss the correction fit is pulled by the first pair, whose vctrl step lies 0.7 mV off the line of the other eight, over an error span of only 4.3 ps (doc/notes/loop-ss-correction-first-pair.md). The model carries the pump's net charge at aligned inputs, which the lock bench at tt follows, but the settling run at ss does not settle towards the static error it gives (doc/notes/lock-model-start-and-static-offset.md). Both misses are listed in signoff/pending. The CPU times were taken with eight benches side by side on 8 cores, and the bench is over its share of the plan's CPU table.

## Loop model (bench model)

The model bench (benches/model.py) measures the blocks at its corner in short runs, writes the models' parameters into its run folder, computes the open-loop gain with the reference's sampling delay (model/nqc_loop.py), and runs nqc_control around the real-number models in Icarus for the calibration time. doc/models.rst gives the models and their equations. No fitted file is kept between runs. Figures from the model bench in the CI run of this landing (`signoff run`, the same bench as `signoff sim ... model --corner C`): the block figures from the schematic, bandwidth, phase margin and lock time from the model.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Icp, up and down | 401.3 and 402.8 uA | 323.7 and 325.2 uA | 505.0 and 506.2 uA | |
| R, C1 and C2 seen at vctrl | 13.0 kOhm, 27.9 pF, 1.78 pF | 15.3 kOhm, 31.6 pF, 1.97 pF | 10.8 kOhm, 25.1 pF, 1.71 pF | |
| Kvco at the lock point | 77.7 MHz/V | 69.7 MHz/V | 59.1 MHz/V | 80 MHz/V +-20% (plan) |
| Band step | 26.4 MHz | 28.4 MHz | 23.4 MHz | |
| PFD reset pulse | 197 ps | 252 ps | 156 ps | |
| Net pump charge a comparison, ref and fb aligned, and the static error it gives | -5.18 fC, 12.9 ps | -5.27 fC, 16.3 ps | -7.35 fC, 14.5 ps | |
| Detector gain, averager time constant | 25.8 mV/deg, 17.2 ns | 37.8 mV/deg, 23.2 ns | 25.6 mV/deg, 12.8 ns | |
| Divider free-running at coarse 8, coarse step, fine step | 1.9922 GHz, 22.7 MHz, 0.42 MHz | 1.9603 GHz, 24.5 MHz, 0.32 MHz | 2.0450 GHz, 20.5 MHz, 0.47 MHz | |
| Divider locking range (model's Adler fit) | 119.3 MHz | 86.3 MHz | 102.8 MHz | |
| Bandwidth (open-loop unity gain), model | 1.89 MHz | 1.59 MHz | 1.58 MHz | 1.4 to 2.6 MHz |
| Phase margin, model | 59.7 deg | 60.2 deg | 57.6 deg | at least 55 deg |
| Reset to locked with every trim done, model | 22.7 us | 22.7 us | 22.7 us | at most 25 us (stretch) |
| CPU time of the bench | 254 s | 360 s | 414 s | |

The net pump charge comes from the model bench's PFD deck (nqc_pfd, nqc_charge_pump and nqc_loop_filter with ideal aligned edges), as the change of C1 v(nz) plus C2 v(vctrl) a comparison over the second to fourth. It is the switches' injected and shared charge, because the up and dn pulses differ by only 1 ps, and a loop that cancels it settles 13 to 16 ps with the feedback lagging. The pump model adds it as both pulses end. Kvco at ff is 26% below the plan's 80 MHz/V, which is why ff keeps only 0.18 MHz of bandwidth margin, and it is listed in signoff/pending. C2 measures 1.7 to 2.0 pF against 1.40 pF drawn, because the VCO's varactor input loads vctrl. The lock time is the same at every corner, because calibration succeeds at the first attempt and its length is a count of clk cycles.

## Control logic

nqc_control (rtl/) calibrates and watches the loop, clocked at 31.25 MHz. doc/control.rst gives its ports, registers, sequence and flags. Its self-checking bench (bench logic) closes the loops around the real-number models in Icarus over parameter ranges that cover the three corners, and a reset test counts outputs still unknown after reset.

| Figure (model, `signoff sim ... logic`) | Value | Limit |
|---|---|---|
| Cases, every one passing | 35 | at least 6 |
| Failed checks | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Reset to locked, normal calibration | 22.7 us | |
| Reset to locked with one band step | 25.3 us | |
| cal_fail with fb4 stuck low, after reset | 457 cycles (5W + 137) | |

The logic also passes `verilator --lint-only -Wall` and yosys's read_slang and generic synthesis (191 flip-flops). The stock OpenROAD flow is not run yet.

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
| nqc_feedback_divider | 38 | | 43 uA |
| nqc_divider_dummy (three) | 13 | | 27 uA each |
| nqc_prescaler (two) | 22 | | 3.3 uA each |
| nqc_quadrature_detector | 155 | 4 res_high_po, 6 MIM | 0.94 mA |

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

Figures from the CI run of the divider bench in the models configuration, on the schematic pair with res_xhigh_po plate returns and no wire estimates inside the pair (they left it when the pair was drawn, because LVS takes no ideal elements).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest input locked with some trim code, gap-free from 4.0 GHz | at most 3.85 GHz | at most 3.85 GHz | at most 3.85 GHz | at most 3.86 GHz |
| Highest input locked | at least 4.15 GHz | at least 4.15 GHz | at least 4.15 GHz | at least 4.14 GHz |
| Free-running at coarse 8, fine 32 | 2.0099 GHz | 1.9778 GHz | 2.0592 GHz | |
| Free-running at the VCO's band code for 4.0 GHz (8, 6, 9), against 2.000 GHz | +0.49% | +1.18% | +2.01% | 2% coarse tracking (plan) |
| I-to-Q phase at 4.0 GHz, equal codes | 269.99 deg | 269.72 deg | 269.99 deg | |
| Differential output swing at 4.0 GHz, peak | 0.86 V | 0.61 V | 0.92 V | |
| Supply current of the pair | 2.99 mA | 2.73 mA | 3.03 mA | |
| Off plates (I at code 0), mean level | 1.7963 to 1.8000 V | 1.7055 to 1.7100 V | 1.8875 to 1.8901 V | |
| On plates (Q at code 15), mean level | -2.2 to 0.0 mV | -2.6 to 0.0 mV | -1.6 to 0.0 mV | |
| Conductance of the off bank across i_p, i_n | 11.3 uS | 10.0 uS | 13.4 uS | |
| Differential swing of divider I at code 0, peak | 0.92 V | 0.84 V | 0.82 V | |
| Transient runs, simulated time, time points | 18, 892 ns, 69,013 | 21, 1,162 ns, 93,049 | 17, 856 ns, 73,154 | |

The plate returns were res_high_po of the same size in the runs of the next section, where the off bank drew 77.9 uS at tt and divider I swung 0.78 V at code 0 (doc/notes/nqc_divider_pair-plate-resistor-value.md). The removed wire estimates (10 fF a tank node) move the schematic pair about 0.6% up, so ff now tracks 2.01% above the VCO's half frequency, just outside the plan's 2%, and this is listed in signoff/pending (divider_tracking).

The bench drives both injection ports with antiphase 0.5 V sinusoids through 100 ohm and loads the pair as nqc_top does, with the four output buffers into 150 fF and 10 fF of wire each and 5 fF of wire on each divider output outside the pair. Each divider node carries a 30 fF MIM inside nqc_divider_pair, on which the pair is centred (doc/notes/nqc_divider_pair-buffer-load.md). The Colpitts and fixed tank capacitors are MOS gate capacitors, and the load trim is MIM, so the dividers move with the VCO over corners. The divider's coarse step is about 1.7 times the VCO's relative band step, so the tracking error grows by about 0.4% a code away from band 8. The bench holds the VCO's band code for 4.0 GHz at each corner (from the model bench) to print the tracking error.

The coarse map is taken from free-running runs of 36 ns at fine 32, two codes a run. The first run has both dividers at the band code with a 5 ps step. The second runs divider I with its bank off (code 0) and divider Q with its bank on (code 15), and gives the plate rows (benches/divider_plates.ctl). The rest map codes outward from the band code until code 8 and two codes beyond each end of the sweep are mapped (benches/divider_map.ctl). Because the map falls with the code, every input then gets the same nearest code and the same retry code as with all sixteen codes mapped, and the bench fails if a mapped code does not fall. This takes 7 runs at every corner, against 9 before.

The sweep runs in 30 MHz steps from 4.0 GHz and stops five steps out (span_steps), one step past each limit, so the span reaches at least 3.85 and 4.15 GHz at every corner. Each input gets the coarse code nearest half its frequency, and one retry with the next nearest code. Lock needs both dividers phase locked with at least 0.1 V peak to peak that does not fall by more than 2% between the last two 8 ns windows, over the 24 ns before the decision time (benches/divider_lock.ctl). The 4.0 GHz point runs 90 ns at a 10 ps step and gives the phase, swing and current rows. Every other point first runs 55 ns at a 20 ps step. A point that is not locked there runs again for 90 ns at 10 ps, as every point did before, so a point only fails on the full run. With `--at lock_check=1` every point runs both ways and the bench counts the decisions that differ.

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
| Comparator, changes of decision in a 4 mV sweep, each chop state | 1, 1 | 1, 1 | not run |
| Comparator threshold and hysteresis, each chop state | 0 mV, 0 mV | 0 mV, 0 mV | not run |

### Bias (bench bias)

| Figure | tt | ss | ff |
|---|---|---|---|
| Each of nine outputs | 20.09 uA | 19.93 uA | 20.45 uA |
| Spread of the four buffer outputs | below 0.01% | below 0.01% | below 0.01% |
| Start-up from 10 us and 100 ns supply ramps | both start | both start | both start |

At the crossings of the specification's ranges the current moves from 13.05 uA (ss, 1.71 V, -40 C) to 32.3 uA (ss devices with low R and C). doc/crossings.md gives every block's figures at the four crossings (`make crossings`), with each block biased at that current. The output buffer, the VCO's low end, the dividers' tracking, the pump's mismatch, the bias start-up and the loop bench fail or miss a budget at one or more crossings, and each is listed in signoff/pending.

## Divider pair, drawn

layout/nqc_divider_pair.tcl draws nqc_divider_pair in Magic from the kit's device generators (`make layout`). The two dividers are mirrored about the shared bias, and within each divider the p and n halves mirror about its tail, so out_p and out_n never share a stretch of track. Each Colpitts pfet keeps an n-well of its own on its tank node, the trim banks and tails sit inside the divider's row, and every divider has its own guard ring. The coils stay outside as pi models.

![Divider pair layout](plots/nqc_divider_pair_layout.png)

| Figure | Value | Run |
|---|---|---|
| Area | 64,151 um2 | `signoff run signoff/nqc_divider_pair.toml` (lvs) |
| Extracted capacitance, whole pair | 2,821 fF | the same run (pex, capacitance only) |
| Each tank node (i_p, i_n, q_p, q_n) | 108 to 110 fF | summed from the extracted netlist |
| Each Colpitts source node (s_p, s_n) | 108 fF | summed from the extracted netlist |
| Coarse-bank plate nodes (a9 to a6, b9 to b6) | 27 to 54 fF | summed from the extracted netlist |
| Injection gate node g, injection port inj | 71 and 35 fF | summed from the extracted netlist |
| Injection input at 4 GHz, small signal at the operating point | 96 fF extracted, 32 fF schematic | AC run of the pair alone at tt |
| DRC | KLayout's deck clean; Magic reports licon.16 on each of the 24 varactors (doc/notes/nqc_divider_pair-layout-varactor-drc.md) | the same run (drc) |
| LVS | match, 128 devices | the same run (lvs) |

The pair was centred on its extracted netlist by shrinking the fixed gate capacitors Mo_p and Mo_n from 34 to 8 um (doc/notes/nqc_divider_pair-extracted-tank-load.md), so the schematic alone now free-runs about 9% fast and every bench that lists the pair simulates the extracted netlist. The drawn pair's injection input loads each VCO tank node with about 64 fF more than the schematic's, and the VCO's fixed MIM was cut from 15.5 to 14.43 um square to take it back. The plate wiring of the coarse bank shrinks the steps of its small bits, because an off plate still couples through its parasitic capacitance. The LSB moves the divider by about 8.6 MHz at tt against 22.7 MHz on the schematic, so the bank is no longer binary, and the model bench fits the coarse step over codes 6 to 10.

## Run records

Each bench runs one corner a process, one thread a simulation. CPU time is for one corner.

| Bench | What runs | Simulated time and time points | CPU time |
|---|---|---|---|
| vco | 32 runs, every band at 0.4 and 1.4 V | 32 x 20 ns | 331 s at tt |
| divider | seven free-running runs for the coarse map, lock search at each input | 892 to 1,127 ns in 18 to 21 runs (69,000 to 87,000 points), lock runs of 55 ns at 20 ps | 323 to 418 s |
| charge_pump | DC rows, two transients | 100 ns and 3.5 us | 88 s at tt |
| model | eight block runs and Icarus | 14 to 37 ns each, at most 7,426 points | 254 to 414 s |
| loop | measurements, pre-runs, settling run, ten-cycle run | 250 ns (25,425 points) and 82.5 ns (16,635 points) at tt | 1,962 to 2,428 s |
| lock | two open-loop runs, start run, loop run, measurements | 323 ns, 65,080 points | 3,134 s for the four runs and 208 s of block measurements (CI run) |
| logic | reset test and 35 cases in Icarus | up to 200 us each | 102 s |
| detector | main run, then the comparator sweep with the other clocks stopped | 148 ns (36,709 points) and 512 ns (11,657 points) at tt | 622 s at tt, 574 s at ss, on a loaded machine (the deck without the sweep took 291 s at tt) |

In the CI run of this landing (about 70 minutes on 8 cores) the divider bench at ff ran past signoff's default 30-minute time-out with eight benches side by side, so divider_low and divider_high were not judged at ff there; the bench finishes alone in 651 s of CPU with both rows met (3.85 and 4.15 GHz), and it now has 60 minutes. The divider bench now takes 323 to 418 s of CPU a corner (see Divider runs), still over its 180 s. The divider, loop and lock benches are over their share of the plan's 200 CPU-minute budget (3, 10 and 22 CPU-minutes), and this is listed in signoff/pending. The CPU times of the model and loop benches are from the CI run, with eight benches side by side on 8 cores, which takes more CPU time than a run alone (the loop bench took 1,070 s alone at tt against 1,962 s in CI).

## Not yet measured

The reference spur, random jitter, the stock OpenROAD flow of the logic and the pump's planted fault are not built yet. The lock, loop, model and outputs figures are on the schematic pair, because the drawn pair runs about 6% slow on its extracted netlist. signoff/pending lists each open item with its reason.
