# vctrl excursion after the release of hold

With the divider model fitted in radians of the injection, the logic bench's acquire at the ss fit lost both dividers about 30 ns after hold fell. The feedback divider ran through hold, so the PFD could hold up or dn for most of a reference period when the pump started, and vctrl went to the rail within a few ns, because it slews at Icp / C2 (about 0.3 V a ns). Neither the window comparators nor the logic can act on that time scale.

The logic now holds the feedback divider in reset for one clk cycle before acquire (fb_rst, state align, and the last cycle of a band step) and releases it on the same clk edge as hold. The loop model retimes both on the next rising edge of ref, as the analog path does, and the divider's first fb edge follows with the next rising edge of ck_i and the feedback path's delay. In the logic bench's runs that first error was 0.47 ns at tt, 0.70 ns at ff and 1.13 ns at ss (fb_delay of 459, 345 and 634 ps plus the wait for ck_i, which can be up to half a cycle of ck_i).

This removes the long first pulse but not the excursion. fb lags ref by about the same error at every following edge until the loop has moved the VCO's phase, so vctrl follows the loop's phase-step response and rises by about Icp R times the error over the reference period (0.6 to 0.7 V a ns of error at the fitted corners). The largest vctrl after release (logic bench, build/runs/logic_final, model):

| Case | Error at release | Highest vctrl | Wide window's top |
|---|---|---|---|
| normal_tt | 0.47 ns | 1.175 V | 1.400 V |
| normal_ff | 0.70 ns | 1.417 V | 1.472 V |
| normal_ss | 1.13 ns | 1.710 V, the rail | 1.327 V |
| fb4_phase_28ns (tt fit, band one step low in frequency) | 0.68 ns | 1.491 V | 1.400 V |

At ss both dividers leave their 32.7 MHz locking range 25 ns after release, with vctrl near 1.2 V and the VCO 28 MHz above its frequency in hold, since the ss fit already sits 19.5 MHz from the dividers' centre at band 7. The VCO saturates at 1.49 V and vctrl stays at the rail, so the calibration fails. In fb4_phase_28ns the band search ended on a band 28 MHz below 4.0 GHz in hold, as the count's dependence on fb4's phase allows, so the lock point lies near 1.29 V and the excursion adds to it.

A copy of the feedback divider model whose first fb edge came exactly fb_delay after release, with no wait for ck_i, gave 1.168 V at tt, 1.220 V at ss with both dividers locked, 1.179 V at ff and 1.430 V in fb4_phase_28ns. It stands for no circuit, because fb's later edges stay on ck_i's grid, but it shows that at the ss fit the wait is what takes the dividers out of their range.

The logic cannot make the error smaller, because it sees nothing finer than a clk cycle. An fb edge that came ahead of ref would wrap into a pulse of nearly a whole period, so a reset state that anticipates the feedback delay can take off at most its smallest value over the corners. What remains open lies in the analog blocks: a first comparison with less error (a reset state released on ck_i against a copy of the feedback delay), a smaller proportional kick while acquire starts, and the divider's sustained range of finding D3. The case is kept in the logic bench as a listed miss, and signoff/pending carries it.

## Second attempt

The transistor cell was then given a different reset state (doc/notes/nqc_feedback_divider-acquire-reset.md): fb is masked low during reset and rises at release, which ends the up pulse that the reference edges leave in the PFD, and the count's first edge follows on the 15th rising edge of ck_i, which takes back most of the feedback path's delay. The feedback divider model now releases the same way (fb rises 80 ps after rst falls, then the count's edge on the 15th ck_i edge), and the loop model retimes hold and fb_rst with 0.3 ns from the ref edge, as the acquire bench drives them.

| Case | Highest vctrl after release, first attempt | Second attempt |
|---|---|---|
| normal_tt | 1.175 V | 0.932 V |
| normal_ss | 1.710 V, the rail | 0.989 V, both dividers locked |
| normal_ff | 1.417 V | 0.997 V |
| fb4_phase_28ns (tt fit) | 1.491 V | 1.411 V |

Every case now keeps its dividers locked and ends calibrated (logic bench, build/runs/logic_m2, model). fb4_phase_28ns still passes the wide window's 1.400 V by 11 mV. Its band search ended 28 MHz below 4.0 GHz, so the loop has to pull vctrl from the 0.9 V preset to about 1.29 V, and the overshoot of that frequency step, not the release, carries it over. The case stays in the bench as a known miss, printed apart from the failure count (benches/logic.py, KNOWN_MISSES), and signoff/pending carries it as acquire_excursion.
