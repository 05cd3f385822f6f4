Design review
=============

The plan was reviewed before any circuit existed, by reviewers who saw only the specification, the plan and the locked limits. A second reading of the plan and the specification added cases C1 to C6. They were found by reading, and C2 was later confirmed on the divider bench. Every finding below held for the plan. The plan was fixed for each, and no limit of the specification was changed.

The last column names the test or run that covers each finding. Where that part is not built yet, the finding says so, and its part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With ck_i at 50.8% duty and ck_q, ck_qb at 50%, a plain XOR detector balances where the I-to-Q rising-edge spacing is 1.44 degrees off, so the trim settles on a point the quadrature row measures as wrong.
     - blocking
     - nqc_quadrature_detector regenerates I and Q with latches set and reset by rising edges only (I by ck_i and ck_ib, Q by ck_q and ck_qb) before the XOR comparison. All four outputs load it equally.
     - Detector block bench (``signoff sim ... detector``) with ck_i at 51% duty. The outputs bench (schematic pair, CI run) pushes ck_i towards 51% duty at the trimmed code and prints r1_error_deg, the rising-edge error there (1.98 degrees at tt without mismatch in the CI run of the previous landing; 0.39 to 11.1 degrees over the samples on the drawn pair in the CI run of an earlier landing, and 0.28 to 10.28 degrees over the 14 judged runs in the CI run of this landing). In the runs that built the bench, the push moved the mean rising-edge error at the detector's null by at most 0.33 degrees (doc/datasheet.md, Outputs).
   * - R2
     - Bands 51 MHz apart and one count of 31 MHz: with 4.0 GHz 46 MHz above the chosen band's centre, vctrl rails, most windows still read exactly 64, lock is declared one band short, and lol with endless restarts follows.
     - blocking
     - nqc_vctrl_window compares vctrl with about 0.5 and 1.3 V. Lock needs vctrl inside the window, a rail steps the band towards it (clamped at 0 and 15), and lol also fires when vctrl leaves it.
     - The window block bench (``signoff sim ... window``) prints both thresholds with their hysteresis. The logic-bench cases rail_high_step and rail_low_step end locked one band over with vctrl inside the window (see P5).
   * - R3
     - A beta-multiplier pump current moves Icp x R by +27% at ss and 105 C and -23% at ff and -40 C, which leaves 54 degrees of phase margin at ff. C1/C2 = 12.9 peaks at 60 degrees.
     - blocking
     - Icp = k vdd / R_rep through a res_high_po matched to the filter resistor, C1/C2 = 20, and Kvco within 20% at the lock point.
     - The charge-pump block bench prints Icp x R at tt, ss and ff (5.30, 5.05 and 5.57 V). Icp x R / vdd stays within 0.3%, so Icp x R itself moves only with the +-5% supply. The model bench prints Icp, R, C1, C2, Kvco, bandwidth and phase margin at every corner (1.90, 1.57 and 1.58 MHz, 59.7, 60.3 and 57.6 degrees at tt, ss and ff). Kvco at the lock point is 59.3 MHz/V at ff, outside the plan's 20%, and is listed in ``signoff/pending`` (kvco_spread).
   * - R4
     - At ss, MIM rises 13.8% while the varactor range falls, leaving 23% band overlap against the 30% limit with 51 MHz steps.
     - blocking
     - Band step at most 40 MHz at every corner, span set from the tank spread, varactor span at least 1.5 steps at typical.
     - The vco bench at tt, ss and ff, printing the least overlap and both ends.
   * - R5
     - The comparator is noiseless in a transient, so inside its offset the chopped readings split evenly and the SAR has no sign. A 12 mV offset leaves 0.6 degrees.
     - major
     - The SAR runs with chop 0 and with chop 1, and the rounded mean of the end codes is loaded. See C4 for the final step.
     - Logic-bench cases offset_12mv_plus and offset_12mv_minus, each ending within one step of the offset-free code.
   * - R6
     - The planned benches add up to 284 CPU-minutes, and the outputs bench's trim needs about a million time steps.
     - major
     - Detector averager poles near 10 ns, each bench budgeted from simulated time, step and device count, minutes set on the lock bench.
     - The lock bench records its simulated time, time points, device count and CPU time in the datasheet. The other benches' records follow with their parts.
   * - R7
     - A restart after lol keeps iq_swap, so the order step reads swapped outputs and can leave Q leading at the pins with no flag.
     - major
     - Every restart reloads all reset values first.
     - Logic-bench case restart_q_leading, and the planted fault tests/faults/restart_keeps_iq_swap.patch, which the bench catches.
   * - R8
     - With the VCO or bias dead, fb4 stays low and the band search hangs with no flag.
     - major
     - Each count times out after W + 16 cycles and reads 0, no_fb is set, acquire fails with cal_fail, band steps are clamped.
     - Logic-bench case fb_dead, reaching cal_fail 5W + 137 cycles after reset (457 at W = 64) with no unknown output.
   * - R9
     - One ib_buf output for four buffers would share 5 uA each on one bias node.
     - minor
     - nqc_bias has one output per buffer, placed symmetrically.
     - The bias block bench prints the four buffer currents and their spread. The outputs bench feeds the buffers from nqc_bias and prints each buffer's tail current: 523 to 601 uA at tt, 487 to 526 uA at ss and 516 to 573 uA at ff over the runs that were judged, with the rebuilt 600 uA buffers (CI run of this landing).
   * - R10
     - Start, four band steps, two lock windows, order and trim add to 26.9 us against the 25 us stretch row.
     - minor
     - Count both edges of fb4, W = 64, shorter trim.
     - The logic bench prints the reset-to-locked time from the model, 22.7 us for a normal calibration and 25.3 us with one band step, and the model bench prints lock_time_us at every corner.
   * - C1
     - In lock, fb4 and clk run at exactly 31.25 MHz with a fixed phase. Where an fb4 edge sits on the count gate's transition, the count reads 127 or 129, lol rises on a healthy loop, and the same phase in acquire gives cal_fail.
     - major
     - Acquire and locked accept a count error of up to 2. A real loss of lock still shows, because the pump rails vctrl out of the window.
     - Logic-bench cases fb4_phase_00ns to fb4_phase_28ns, with seeded random capture.
   * - C2
     - At the slow corner the band search corrects the VCO's MIM shift (about 2.0%) but the dividers, whose tanks hold more MIM, stay about 3.2% low. The divider rows accept any trim code and pass, while the chip runs at phi near 45 degrees with little locking margin.
     - major
     - The outputs bench runs at the band code the VCO needs for 4.0 GHz at that corner, and fails where either divider's detuning there exceeds 2%. The divider bench showed the case was worse than read: with MIM tank capacitors the dividers moved +7.1% at ff and -5.8% at ss against about +-1.1% for the VCO, and ff missed its lock span. The Colpitts and fixed tank capacitors are now MOS gate capacitors, which leaves +0.7%, +0.2% and +2.2% against the VCO's half frequency at tt, ss and ff.
     - The divider bench prints track_err_pct at the VCO's band code for 4.0 GHz at every corner: -0.84%, -0.22% and +1.15% at tt, ss and ff on the drawn pair's extracted netlist (CI run, analog configuration, bands 8, 7 and 9), inside the 2% budget. The outputs bench measures each divider's free-running detuning at the band it runs on and exits with an error above 2%. Mismatch moves the VCO by up to 1.2% between samples, so a table of one band a corner does not suit every sample, and the bench's band choice is open in ``signoff/pending`` (outputs).
   * - C3
     - Two chopped 6-bit searches take about 1.7 us of transistor time, far more than an outputs run can afford, and choosing the code from the output edges leaves out the detector's own errors.
     - major
     - The outputs bench averages the XOR outputs over whole periods at three codes, interpolates the detector's null, adds the same seed's comparator offset from a short run, applies the logic's rounding, then measures the outputs at that code.
     - Outputs bench (``benches/outputs.py``): one ngspice process a corner and sample, a free-running run for the detuning, a comparator run that tries 23 differences in each chop state for the sample's offset, and a main run that steps the fine code with the VCO and dividers running. Its quadrature figures follow the comparator's real decisions. The comparator repeated its last decision for inputs up to about 15 mV until its decision latch was moved behind equal inverters, and it now changes its decision once, at 0 mV, in each chop state at tt, ss and ff (detector bench, doc/notes/nqc_quadrature_detector-comparator-decision.md). On the drawn pair with the rebuilt buffers, the rows quadrature, duty_low and duty_high are still open in ``signoff/pending``: the detector's null moves with the mismatch of its latches and XORs, and several samples stop before they are judged.
   * - C4
     - A final half-LSB decision taken in one chop state brings the comparator offset back. With the null at 20.1 and an offset of 1.3 steps, it moves the code to 19 or 21, 0.54 to 0.66 degrees off against a 0.3 degree budget.
     - major
     - The rounded mean of the two chopped end codes is kept unless a final decision taken in both chop states agrees on the direction.
     - Logic-bench cases offset_steps_plus and offset_steps_minus, each ending within one step of the offset-free code.
   * - C5
     - Acquire accepts vctrl just inside a threshold, and locked raises lol at the same threshold, so 2 MHz of drift after lock at 0.51 V raises lol and drops the clocks.
     - major
     - Once locked, the window thresholds widen to 0.4 and 1.4 V, and acquire keeps 0.5 and 1.3 V. nqc_vctrl_window has a ``wide`` input for that, driven by the logic.
     - The window block bench prints both pairs of thresholds (0.50 and 1.31 V narrow, 0.42 and 1.40 V wide, at tt). Logic-bench cases drift_low and drift_high lock near a threshold and drift past it with no lol.
   * - C6
     - With the count window raised to W = 128, two windows take 8.19 us, so acquire always times out at its fixed 8 us limit.
     - major
     - The acquire limit is 3 x (W + 16) clk cycles.
     - Logic-bench cases window_min and window_max (W = 32 and 128).

Review of the first landing
---------------------------

The first landing was read again after the whole transistor loop had locked at typical, with its netlists, benches, waveforms and datasheet, and with short runs of the behavioural loop. Findings L1 to L3 are faults of the circuits, and P1 to P5 are faults of the plan for the following work.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - After a 70 ps start the REF-to-FB error rings with a 150 to 160 ns period, with the behavioural oscillator too. When vctrl moves, the pump's up/down matching loop lags, the difference current flows into the idle node, which the replica buffer cannot hold, and the drain capacitance at pu and nd shares the idle drift into vctrl at each switch-over. From a lagging reference the whole transistor loop does not settle.
     - blocking
     - The matching amplifier now charges an integrator that steers a small trim current into the vbn diode, so matching is a slow trim (unity gain 9 to 126 kHz over corners and vctrl, against the loop's 2 MHz). The replica buffer is a symmetric amplifier with both input pairs and 4x output mirrors, 80 uA each way at mid-range (doc/notes/nqc_charge_pump-idle-drift.md).
     - The charge-pump bench's phase-step run prints idle_track_mv (26, 17 and 37 mV at tt, ss and ff, from 519 to 589 mV before) and the net charge error. The behavioural loop at tt settles to 0.83 ps peak to peak with the reference leading and 0.86 ps with it lagging 70 ps. The lock bench at tt (reference leading), the loop bench's settling run at every corner (reference lagging, 1.9 ps at tt and 4.5 ps at ss), and rows lock_model and loop_model.
   * - L2
     - The divider's coarse-trim plates have no DC path with their switch off, so an off plate self-biases through its drain junctions and turns the switch partly on.
     - major
     - Every plate returns through a res_xhigh_po (w 0.35, l 21.54) to its bit's inverse, as in the VCO bank, so an off plate sits at vdd and an on plate at vss. A res_high_po of that size was tried first and is only 22.4 kOhm at tt, which loaded the tank (doc/notes/nqc_divider_pair-plate-resistor-value.md).
     - The divider bench's plate run (``signoff sim signoff/nilquadclock.toml divider --corner tt``, folder build/divider_cost/new_tt, schematic) with I's bank off and Q's bank on: off plates at 1.7999 to 1.8001 V, on plates at -0.02 to 0.00 mV, and 77.9 uS across i_p, i_n from the off bank. The committed pair before the repair, in the same deck (build/divider_cost/scratch, tt), had its off plates at -4.9 to -3.1 mV with troughs at -0.43 V and 3.7 uS. With the resistors, divider I's swing at code 0 is 1.557 V peak to peak against 1.872 V before. With res_xhigh_po (divider bench, CI run, schematic) the off plates sit at 1.7963 to 1.8000 V at tt, the off bank draws 11.3 uS, and divider I swings 0.92 V peak at code 0; ss and ff are in doc/datasheet.md. On the drawn pair's extracted netlist (divider bench, CI run of this landing) the off plates sit at 1.7955 to 1.7998 V at tt, the off bank draws 7.7, 4.7 and 16.6 uS at tt, ss and ff, and divider I swings 1.22 V peak at code 0 at tt; LVS matches.
   * - L3
     - The divider pair's low end at ff is 3.85 GHz against 3.86 GHz with one 30 MHz sweep step of margin, and ff tracks 2.2% above the VCO's half frequency against the 2% budget.
     - major
     - Tracking within 2% at every corner before the pair is drawn. The pair had been centred on a 30 fF stand-in for the buffer load that the top does not have, so each divider node now carries a 30 fF MIM inside nqc_divider_pair, and the benches load the pair with the real buffers (doc/notes/nqc_divider_pair-buffer-load.md).
     - The divider bench's track_err_pct at the VCO's band code for 4.0 GHz: -0.22% (tt), +0.58% (ss) and +1.30% (ff) on the schematic with res_high_po returns and 10 fF wire estimates, +0.49%, +1.18% and +2.01% in the CI run of the previous landing with no wire estimates, and -0.84%, -0.22% and +1.15% on the drawn pair's extracted netlist in the CI run of an earlier landing, after Mo_p and Mo_n were cut from 34 to 8 um for its wiring (doc/notes/nqc_divider_pair-extracted-tank-load.md). The span reaches at least 3.85 and 4.15 GHz at every corner in both configurations. The drawn coarse bank is uneven and its step is still larger than the VCO's relative band step (divider_coarse_bank in ``signoff/pending``), and the crossings were not run again on the drawn pair.
   * - P1
     - The benches planned for the following landings add up to about 394 CPU-minutes, 49 minutes on 8 cores against the 30-minute aim.
     - major
     - A budget of 200 CPU-minutes with the faults, bench by bench, and benches cut to it (lock point from the loop bench's own VCO measurement, one process a sample in the outputs bench, the noise budget at tt only).
     - The CPU time, simulated time and steps of every bench, recorded in doc/datasheet.md.
   * - P2
     - A parameter file fitted once and committed goes stale when a block changes, and a comparison that runs only the Python loop leaves the SystemVerilog models untested.
     - major
     - The model and loop benches measure the blocks and fit the models' parameters in their own run at their corner, and run the SystemVerilog models in Icarus. No fitted file is committed.
     - Rows lock_model and loop_model, and the model bench's bandwidth and phase_margin at every corner.
   * - P3
     - The first feedback edge comes 73.7 ps late while the oscillators start, so comparing error sequences from the first edge pair with a model started from the nominal error gives a gap of 106%.
     - major
     - The model starts from the measured state at the first edge pair (edge error, vctrl and the C1 node), and the gap is the largest difference of the two error sequences from there, as a share of the initial error. The lock bench places its first three reference edges on the pre-run's feedback edges, as the loop bench does, and the model's pump carries the net charge that the PFD and pump deliver with aligned inputs (doc/notes/lock-model-start-and-static-offset.md).
     - Rows lock_model and loop_model, and the known-answer tests of the gap measure and of the offset charge.
   * - P4
     - Every block bench is fed an ideal 20 uA, while nqc_bias gives 13.1 uA at ss and -40 C and 32.2 uA at ff and 105 C, so no crossing run on stand-ins would see the VCO's tail move.
     - major
     - The crossings run before the corners count as closed, with each block's bias at the current nqc_bias gives there, and the ten-cycle transistor loop at both temperature crossings.
     - doc/crossings.md, from ``make crossings``, with each block's bias at nqc_bias's current there. The VCO, divider tracking, pump mismatch, bias start-up and the loop bench fail or miss a budget at one or more crossings, and the output buffer met its rows after it was rebuilt for matching. Each is kept as a row of crossings/nilquadclock_crossings.toml or listed in ``signoff/pending``.
   * - P5
     - With 32.3 MHz band steps, a start 0.9 of a step above a band centre no longer rails vctrl at every corner, so the logic's band-stepping path is not exercised.
     - moderate
     - The logic bench forces a railed vctrl through the models' parameters, with the target 1.3 window half-widths from the band centre, and a case at 0.7 must not step.
     - Logic-bench cases rail_high_step, rail_low_step, rail_high_step_phase_1 and _2 (1.3 half-widths, locked one band over), and rail_high_hold and rail_low_hold (0.7 half-widths, no step).

Review of the drawn pair
------------------------

The drawn divider pair, the detector, the logic and the models were read again with the per-sample results of the outputs bench, which missed quadrature in four samples and stopped in five. Findings Q1 to Q14 are faults of the circuits, the layout, the benches and CI, and D1 to D5 are faults found in the fixes planned for them. Q12 to Q14 belong to the closing of the corners and CI's CPU budget. Q13 is not covered yet, and Q12 and Q14 only in part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - Chop swapped only the comparator's inputs, so the latches', XORs' and averagers' mismatch stayed in the null. In tt sample 1 the trim took the error from 0.79 to 6.38 degrees.
     - blocking
     - Chop rotates the four inputs a quarter turn ahead of the latches through transmission gates, and the comparator's own swap is gone (doc/notes/nqc_quadrature_detector-input-rotation.md).
     - ``make detector-mismatch`` (detector bench, schematic, 10 fixed mismatch samples at tt and 5 at ss and ff): the null after the two rotated passes lies within 0.36 degrees in all 20 samples. The outputs bench in CI judges the trimmed error.
   * - Q2
     - The divider quenched at ss under the VCO's own swing, its model's locking range was twice the circuit's, and the kick at hold release railed vctrl.
     - blocking
     - The model is fitted in radians of the injection, the VCO model saturates where the varactor does, the lower gates are biased about 0.1 V above the tail diode (Rc 13.5 to 2 um) with a 110 um tail, and the feedback divider gets a reset (see D3 to D5).
     - Divider bench at the VCO's own swing (sustained range and quench), the logic bench's normal_tt, normal_ss and normal_ff cases at each corner's fits, and the outputs bench at ss.
   * - Q3
     - Each coarse bit's switch sat on one side, so plates carried 27 to 54 fF with p and n 8 to 20 fF apart, and the LSB moved the divider 8.6 MHz.
     - major
     - The halves are drawn as mirror images about the tank's axis with the coarse switches stacked on the axis. Switches to vss beside each plate, and split switches through a midpoint, were tried and quenched the dividers (doc/notes/nqc_divider_pair-layout-balance.md).
     - ``make layout-caps``: every p and n net within 1.6 fF. The code 8 to 9 step is 25.8 MHz at tt on the extracted pair. The bank is still not binary (divider_coarse_bank in ``signoff/pending``).
   * - Q4
     - inj ran 194 um and the gate node carried 71.4 fF against a 5 fF estimate.
     - major
     - The gate-bias resistor sits beside the tail, the coupling MIM on the axis with g dropped straight to the lower gates, and inj leaves from the top edge.
     - ``make layout-caps``: g 64.3 fF and the inj track 11.6 fF. The injection input is 68.9 fF at 4 GHz against 95.3 fF before (AC run at tt, not committed). g stays above the 53.8 fF that moving the resistor alone gave, because the interdigitated lower devices add fringe.
   * - Q5
     - Magic's antennacheck reported 8 violations on the coarse bits' inverter and switch gates.
     - major
     - The kit's diodes sit on the four trim inputs, in the schematic too (doc/notes/nqc_divider_pair-layout-antenna.md).
     - ``make antenna``, run by ``make test``: 0 violations. It fails on a violation or an unreadable report.
   * - Q6
     - I and Q faced each other across 3.5 um of substrate with no tap, and the paired devices were neither interdigitated nor common-centroid.
     - moderate
     - A contacted substrate strip runs between I and Q, and the lower devices are interdigitated (centroids 5 um apart). Interleaving the Colpitts devices added 39 fF to each tank node, so they stay mirrored 66 um apart.
     - The layout and its extracted netlist (LVS in the analog configuration).
   * - Q7
     - The 'tool:' licon.16 row named KLayout's deck as its stand-in, which has no such rule.
     - moderate
     - The row rests on the kit's varactor alone, and an own check stands in.
     - ``make varactor-alone`` shows Magic's licon.16 report on the kit's lone cap_var_lvt, and ``make varactor-taps`` finds 24 varactors with all 48 well taps contacted.
   * - Q8
     - The outputs bench took one band a corner, so 5 of 15 runs stopped.
     - major
     - The bench steps the band as the logic does while vctrl would leave 0.5 to 1.3 V, and measures the detuning at the band it ends on (doc/notes/outputs-band-search.md).
     - The outputs bench at every corner and sample. In build/runs/o6_tt, o6_ss and o6_ff no run stopped on its band and none quenched, and ff samples 1 and 3 stepped a band. Four ff runs stop on readings that do not fall with the code, where the dividers sit at the end of their range (doc/notes/outputs-quadrature-after-trim-misses.md).
   * - Q9
     - The logic bench's parameter ranges left out values that the model bench fits.
     - major
     - One range table, benches/logic/ranges.txt, is read by both benches, and the model bench names any fitted parameter outside it, which fails the project's row model_fit_ranges.
     - The model bench at every corner, and the range tests in tests/test_blocks.py.
   * - Q10
     - The pump model clamped vctrl before checking it, and the VCO model accepted any frequency within 50%.
     - minor
     - The VCO saturates at its fitted tuning ends and reports vctrl beyond them, and the pump reports a rail while the VCO runs.
     - tests/test_models.py, in which each assertion fires.
   * - Q11
     - With the final move taken in one chop state, the minus offset cases still passed.
     - minor
     - Each offset case ends within one step of the null and checks the error at the pins. doc/control.rst states that the count's dependence on fb4's phase spans 31.25 MHz at W = 64.
     - tests/faults/final_move_one_chop_state.patch, applied to a copy by tests/test_logic_bench.py, which expects the logic bench to fail.
   * - Q12
     - The settling figures pass while the error still drifts.
     - major
     - The loop bench's settling run lasts 64 reference cycles, and both benches print the drift over the last 8 cycles (settle_drift_ps, phase_drift_ps) and the model's static error beside the measured offset. The model takes the run's own reference edges, each after the first moved by the pre-run's start shift (doc/notes/loop-settling-drift.md).
     - The loop bench at every corner and the lock bench at tt, and the known-answer tests of the drift, the static error and the gap with unequal first edges in tests/test_loopdeck.py and tests/test_agreement.py. At ff the drift after 64 cycles is -0.39 ps a cycle against the 0.2 ps aimed at, and about 96 cycles are needed (settle_drift in ``signoff/pending``).
   * - Q13
     - The process skew corners are not among the crossings.
     - moderate
     - Not built yet.
     - None yet (crossing rows in ``signoff/pending``).
   * - Q14
     - CI costs more than 200 CPU-minutes.
     - major
     - The divider bench runs with KLU, the buffers' input stage as its load and a 16 ps step, and the drawn pair's configuration leaves out the sustained range that the models configuration measures (doc/notes/nqc_divider_pair-bench-cpu.md). The outputs bench runs one free-running run, last, and one R1 push (doc/notes/outputs-bench-cpu.md). CI starts the benches in the order of the locked rows, so the lock bench cannot go first (doc/notes/ci-bench-order.md).
     - The CI run's time and the datasheet's run records. CI is still over 200 CPU-minutes (cpu_budget in ``signoff/pending``).
   * - D1
     - With the rotation the two passes end twice each pass's own offset apart, and at 6.4 degrees one pass saturates.
     - major
     - The latch write paths, rotation gates and XORs were widened and the keepers lengthened. The detector now loads each clock with 38.7 fF and draws 2.94 mA at tt.
     - ``make detector-mismatch``: each pass's own null within 1.5 degrees in 17 of 20 samples, 1.66, 1.62 and 1.53 degrees in tt samples 9 and 7 and ss sample 2 (detector_mismatch in ``signoff/pending``).
   * - D2
     - Sampling ck_i and ck_q directly for order would load two buffer outputs more than the others.
     - minor
     - order stays on the latch taps, and each clock input drives one passing gate in each chop state.
     - The detector bench prints the charge each input takes: equal within 0.2 fF over ports and chop states in every mismatch sample.
   * - D3
     - With 2% coarse tracking the divider margin cannot be met.
     - major
     - Tracking at most 1.5% at the loop's code, and a sustained range of at least 4.2% each side.
     - The divider bench prints track_err_pct and the sustained range each side. With the 6.5 um load MIM the tracking was +1.59%, -0.64% and +3.08% at tt, ss and ff; with the fixed tank capacitance in the gate capacitor Mo (27 um) it is +0.49%, -0.32% and +1.47% (CI run of this landing), within 1.5% at every corner (doc/notes/nqc_divider_pair-tracking-gate-cap.md). The sustained range is short of 4.2% at every corner (divider_lock_per_code in ``signoff/pending``, doc/notes/nqc_divider_pair-locking-margin.md).
   * - D4
     - vctrl slews at about 0.3 V a ns, so the logic cannot limit the kick at hold release.
     - major
     - nqc_feedback_divider has a reset that the logic (fb_rst) releases with hold on one reference edge. fb rises at release, which ends the up pulse the PFD holds, and the count's first edge comes on the 15th ck_i edge, which takes back the feedback path's delay. A reset state whose first edge came one reference period after release left up on for the whole period (doc/notes/nqc_feedback_divider-acquire-reset.md).
     - ``make acquire`` (whole top at tt, extracted pair): vctrl within 0.07 V of its preset at bands 8 and 9. The logic bench at the corner fits: 0.74 to 1.00 V after release, and 1.411 V in fb4_phase_28ns, a known miss (acquire_excursion in ``signoff/pending``).
   * - D5
     - A divider can stay phase locked while its swing decays.
     - major
     - The sustained range counts a divider held only while its swing stays above the buffer's input limit and does not fall over two windows.
     - The divider bench's sustained-range runs and their tests in tests/test_deck_measurements.py.

Review of the quadrature landing
--------------------------------

The landings after the drawn pair were read again with a CI run on a clean clone, runs of the acquire bench at ss and ff, of the outputs bench at the skew corners and on new mismatch draws, and of the lock bench from a start 100 mV below its lock point. Findings E1 to E7 are faults of the circuits, benches and CI, and F1 to F5 are faults found in the fixes planned for them. E1, E6, F4 and F5 were covered in the landing of the retimer, and E2 to E4, E7, F1 and F2 in the landing of the noise budget and divider fit, each by the runs and tests named below. E5 and F3 are not built yet and stand in ``signoff/pending``, as do the misses that the true divider step and range brought out (the divider span's low end at ff and the logic cases at the ff fit).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - No circuit retimes hold and fb_rst on ref. Driven from clk plus a 0.7 ns flop, fb lags ref by 5.15 ns after release at ss and vctrl reaches 1.65 V against vc_high at 1.24 V.
     - blocking
     - nqc_release_retimer, two static flops on ref's rising edge as transistors, sits in nqc_top between the logic's hold and fb_rst and the pump and feedback divider. Its clock-to-Q is 0.161, 0.205 and 0.126 ns at tt, ss and ff, and the model bench measures it again as the loop model's release delay (137.7, 174.1 and 109.9 ps).
     - The retimer bench at every corner (rows retimer_clock_to_q, retimer_setup and retimer_hold). ``make acquire CORNER=C`` at tt, ss and ff, driven by the kit's dfstp_4 flops on clk through the retimer at each corner's own band and over ten phases of ck_i: vctrl stays within 0.718 to 0.980 V, 0.813 to 1.034 V and 0.637 to 0.957 V, inside the narrow window (doc/datasheet.md, Acquire). The lock bench at tt and the loop bench at ss with the retimer in the top still meet their rows, apart from loop_model at ss, which was missed before.
   * - E2
     - The divider bench runs at 16 steps a cycle of its injection, which moves the sustained range by two thirds of a step.
     - major
     - At least 50 steps a cycle of the highest frequency in every run, or a recorded check at half the step.
     - The divider bench at 5 ps in every run, the 4.0 GHz point at 90 ns, at tt, ss and ff (``signoff sim signoff/nilquadclock.toml divider --corner C --out build/runs/div5_C``, extracted pair): sustained range 2.5% and 3.5% (tt), 2.5% and 1.5% (ss), 0.5% and 4.5% (ff), and the ff span's low end at 3.88 GHz, a miss (doc/notes/nqc_divider_pair-bench-step.md). The outputs bench's 6 ps main run beside a 3 ps run at tt without mismatch (build/runs/out3p_tt), which moves no printed figure by more than a tenth of its row's margin (doc/notes/benches-steps-per-cycle.md).
   * - E3
     - The divider model's locking range is 2 to 5 times the circuit's sustained range, so no model, loop or logic case shows why the outputs bench stops at ff.
     - major
     - Each side fitted from the sustained-range staircase, an asymmetric model range and a narrower range table.
     - The model bench's own staircase run at tt, ss and ff (``signoff sim signoff/nilquadclock.toml model --corner C --out build/runs/mod6_C``, mod7_ff at ff: 50.0 and 70.0 MHz below and above at tt, 49.7 and 29.8 MHz at ss, 10.1 and 91.1 MHz at ff), div_lock_low and div_lock_high in the model, the range table at 8 to 55 MHz and 25 to 95 MHz, and the logic bench's case divider_off_centre_ff, which fails with normal_ff. Both stand as known misses outside the logic bench's failure count (logic_ff_divider_range in ``signoff/pending``, doc/notes/model-divider-range-per-side.md).
   * - E4
     - The loop benches' start shift rests on three feedback edges, with no check that the train is steady.
     - minor
     - Four edges again, or three with a check that the last two intervals agree.
     - start_shift and pre_run_edges in scripts/nqc/loopdeck.py need four feedback edges, the last two intervals within 1 ps, and a pre-run that falls short runs again longer. The lock bench's pre-run is 34 ns and the loop bench's 35 ns. The lock bench at tt (build/runs/lock2_tt) and the loop bench at tt, ss and ff (build/runs/loop1_C). Tests in tests/test_loopdeck.py: a measured train with its known shift, an unsteady train in both directions, too few edges, garbled edges, and a pre-run unsteady at both lengths.
   * - E5
     - On new draws and at the skew corners the trim leaves up to 1.87 degrees, sf stops, and the buffers' inversion adds 0.5 to 0.7 degrees to Q's complement skew.
     - major
     - The order set at the dividers, the buffers' delay sigma halved and the dividers centred at every corner.
     - Not built yet (quadrature, divider_tracking and crossing_skew_corners in ``signoff/pending``).
   * - E6
     - signoff starts the benches in the order of the locked rows, so the lock bench, the longest run, started about 50 minutes into CI.
     - moderate
     - The locked rows name the lock and loop benches first, then logic, flow, outputs and divider.
     - The start order read from the run folders of the CI run of this landing (doc/notes/ci-bench-order.md).
   * - E7
     - The lock bench's Kvco (secant of the whole top, 89.9 MHz/V) and the model bench's (local slope, 76.0 MHz/V) differ by 18% at tt.
     - moderate
     - One Kvco, the local slope at the lock point with the loop's real loads, used by every bench.
     - blocks.locked_vco_lock on benches/model_vco.sp (the VCO with the extracted pair and the buffers on its tank) gives Kvco for the model, lock, loop, pump and acquire benches, 76.04 MHz/V at tt. The lock bench's open-loop runs are gone, and its model runs at the whole top's pre-run frequency at the preset vctrl (build/runs/lock2_tt). The pump bench at tt gives 76.04 MHz/V at 0.9089 V (build/runs/pump2_tt). Its ripple deck keeps the stand-in load (pump_vco_load in ``signoff/pending``). Tests of lock_figures and model_band_overrides in tests/test_blocks.py.
   * - F1
     - 200 CPU-minutes cannot be met once every run keeps 50 steps a cycle.
     - blocking
     - The CPU table rebuilt at 310 CPU-minutes with the lock bench first.
     - The datasheet's run records and the CI run's time (cpu_budget in ``signoff/pending``). For the loop and lock share: the loop bench's settling run is in the phase domain and costs 147 to 161 CPU-s for 128 cycles, and the bench takes 976, 1,071 and 1,380 CPU-s at tt, ss and ff alone (build/runs/loop1_tt, loop1_ss and loop2_ff), over the table's 13 minutes because of the ten-cycle transistor run. The lock bench without its open-loop runs takes 2,312 CPU-s with the 34 ns pre-run (build/runs/lock2_tt), against 35 minutes. Neither was measured in CI.
   * - F2
     - A settling run with a behavioural feedback divider drops the real fb edge that the settled offset depends on.
     - major
     - The feedback divider's last stage stays on transistors in the settling run. The pump bench measures the PFD and pump's net charge with the real fb edge (doc/notes/loop-static-offset-fb-edge.md).
     - The pump bench's net charge at every corner. The loop bench's settling run in the phase domain (nqc_top_phase from scripts/nqc/loopdeck.py, model/nqc_feedback_clock_bhv.spice driving the last stage at 250 MHz) at tt, ss and ff, drifting -0.114, -0.086 and -0.011 ps a cycle over its last 8 of 128 cycles and ending at 6.67, 4.32 and 11.13 ps (build/runs/loop1_tt, loop1_ss and loop2_ff), and its tests in tests/test_loopdeck.py. loop_model at ss (30.37%) and loop_static_offset stay in ``signoff/pending``.
   * - F3
     - The buffers' sel path is not where the 0.5 to 0.7 degrees comes from, and a buffer-bench test of it cannot fail.
     - major
     - The order set at the dividers, judged on the outputs bench with iq_swap forced both ways.
     - Not built yet (quadrature in ``signoff/pending``).
   * - F4
     - A TSPC retimer floats while a deck holds ref low, and a static one can power up with fb_rst high.
     - major
     - Static flops with an asynchronous state from en (hold set, fb_rst clear), their slave latches among the decks' start pins and the same state in the model.
     - The retimer bench's en_state_ok and held-state drift over 39 ns with ref low (row retimer_en_state), the lock and loop benches' start pins, and the model's retimer test in tests/test_models.py.
   * - F5
     - The flow's constraints time hold and fb_rst against clk alone, so hold could fall one reference period before fb_rst.
     - major
     - ref is the master clock and clk a generated divide-by-4 clock with the prescaler's latency (prescaler bench). hold and fb_rst have output delays against ref's next rising edge with a hold check, within the setup and hold that the retimer bench shows.
     - The flow bench's release_slack_ns, 0.596 ns at the slow library (setup of hold into the retimer), and its parser's tests in tests/test_flow_reports.py.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Acquire's band step onto band 0 or 15 leaves trim_sat low.
     - minor
     - trim_sat is set wherever a band step leaves the band at 0 or 15, clamped steps included.
     - The logic cases rail_low_step_onto_band_15, rail_high_step_onto_band_0 and both clamped cases.
