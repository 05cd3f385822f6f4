# Divider bench: CPU time

The divider bench (benches/divider.sp) runs the same jobs as before at every corner: the coarse map in free-running runs of 36 ns, the lock span in 55 ns runs from 4.0 GHz in 30 MHz steps with a 90 ns rerun of any point that is not locked, and the two staircase runs of the sustained range. Three changes cut its CPU time by about half, and the drawn pair's configuration no longer repeats the sustained range.

| Change | Where | Effect |
|---|---|---|
| KLU as the linear solver | `.options` of the deck | same waveforms to round-off, 15 to 40% less CPU a point |
| Each output buffer's inverter chain replaced by the first inverter's gate (35 fF) | subcircuit divider_buffer_input in the deck | no rejected time points, fewer Newton iterations a point, 84 fewer MOSFETs |
| 16 ps maximum step for the map, lock and staircase runs, 20 ps before | the `tran` lines | the trapezoidal error of the runs before at tt (see below) |
| sustain_range 0 in the analog configuration | benches/divider_pair.sp, signoff/nqc_divider_pair.toml | the sustained range runs once a corner, in the models configuration |

The 5 ps tracking run and the 10 ps reruns keep their steps. No corner, run, window, staircase step or decision was removed, and both configurations still print the lock span, the tracking, the coarse map, the phase, swing and current and the plate rows.

## Where the time went

One lock point (4.0 GHz on code 8 at tt, 55 ns, the deck's sources and load) was run alone with `rusage all` (build/cpu_study, extracted pair, models configuration's netlists). The CPU figures are from /usr/bin/time on a machine shared with other work (load average 9 to 13 on 8 cores), so they are good to about 20%. The swing is v(i_p) - v(i_n) peak to peak over 47 to 55 ns, and the phase is the first rising zero crossing of divider I after 51 ns.

| Variant | Folder | CPU | Accepted points | Rejected points | Iterations | Swing | Crossing |
|---|---|---|---|---|---|---|---|
| Sparse, whole buffers, 20 ps (before) | base | 48.5 s | 3,540 | 998 | 19,741 | 2.7366 V | 51.1104 ns |
| KLU, whole buffers, 20 ps | klu | 28.6 s | 3,539 | 938 | 19,653 | 2.7367 V | 51.1104 ns |
| Sparse, no buffers | nobuf | 18.3 s | 2,762 | 4 | 10,839 | 2.6063 V | 51.0990 ns |
| Sparse, input stage, 20 ps | front35 | 19.6 s | 2,758 | 60 | 10,943 | 2.7873 V | 51.1137 ns |
| KLU, whole buffers, 20 ps, `trtol=50` | tt_uni | 18.5 s | 2,758 | 0 | 13,488 | 2.7851 V | 51.1138 ns |
| KLU, input stage, 16 ps (now) | front_16p | 24.2 s | 3,446 | 60 | 13,265 | 2.7341 V | 51.1097 ns |
| KLU, whole buffers, 10 ps | base_10p | 34.4 s | 5,558 | 186 | 23,177 | 2.6615 V | 51.1050 ns |
| KLU, whole buffers, 5 ps | tt_5p | 68.1 s | 11,008 | 0 | 37,497 | 2.6257 V | 51.1027 ns |
| KLU, input stage, 5 ps | front_5p | 58.4 s | 11,010 | 61 | 34,273 | 2.6273 V | 51.1026 ns |

The operating point takes under 0.5 s of a run, and device evaluation about three quarters of the rest. The buffers' rail-to-rail edges, four buffers in quadrature, made the step control reject about one point in five and needed 5.6 Newton iterations an accepted point, against 3.9 without them. The rejections shortened the mean step of the 20 ps runs to 15.5 ps. With the chain gone the step stays at its limit, and a uniform 20 ps reads the swing 6% high and the crossing 11 ps late against 5 ps, where the former runs read 4% and 8 ps. A 16 ps limit gives 4% and 7 ps again, so the bench keeps the accuracy on which its decisions were set.

The input stage alone loads the tank as the whole buffer does: at 5 ps the swing differs by 0.06% and the crossing by 0.1 ps, and in a free-running run at codes 0 and 15 the frequencies differ by 0.005%. What the tank sees of the chain passes through the 400 fF coupling capacitor into the first inverter's gate and then through the buffer pair's gate-drain capacitance. A test holds the stand-in's devices to nqc_output_buffer's, line for line (tests/test_deck_measurements.py).

KLU and the default solver gave the same figures at tt to five digits. At ff, where the whole buffers rejected 2,100 points, round-off changed the step sequence and the swing by 0.1%. With uniform steps this sensitivity is gone.

## Plate conductance

bank_off_loss_us depends on the step, because it is a small in-phase part of the plates' mostly reactive current, taken with deriv(). At tt the free-running run with I at code 0 gives 8.33 uS with the whole buffers at 5 ps, 8.23 uS with the input stage at 5 ps, 9.77 uS at 10 ps and 10.32 uS at 16 ps (the bench now), against 6.75 uS before. Neither bench value is within 20% of the 5 ps figure. The plate levels themselves agree within 0.1 mV.

## Configurations

Both configurations simulate the same extracted pair with the same netlists, and the reference runs at tt gave every figure identical in both. The analog configuration's bench is now benches/divider_pair.sp, which includes benches/divider.sp and sets sustain_range to 0. The later `.param` overrides the deck's own. Because signoff keeps the first line of an included file, the deck's title line is a comment ("* divider pair lock span"), which ngspice and signoff still take as the title of the top deck. The models configuration no longer lists nqc_output_buffer for the divider bench, since the deck no longer instantiates it.

## Runs

Each run is `signoff sim CONFIG divider --corner C --out build/runs/NAME` on the extracted pair, with at most two runs side by side on the shared machine. CPU is user plus system time of the whole command (/usr/bin/time).

The ss and ff runs of the deck before (build/cpu_study/hdr_ss and hdr_ff) are the deck that signoff wrote for those corners, run by ngspice alone, so their CPU leaves out signoff's few seconds of setup. The analog configuration's runs before repeated the models configuration's simulation, and at tt their figures were identical.

| Run (folder) | Configuration | Corner | Deck | Transient runs | Simulated | Time points | CPU |
|---|---|---|---|---|---|---|---|
| runs/ref_tt | models | tt | before | 21 | 1,293 ns | 88,592 | 1,148 s |
| runs/ref_pair_tt | analog | tt | before | 21 | 1,293 ns | 88,592 | 968 s |
| cpu_study/hdr_ss | models | ss | before | 21 | 1,293 ns | 75,934 | 706 s |
| cpu_study/hdr_ff | models | ff | before | 21 | 1,373 ns | 117,306 | 1,292 s |
| runs/new1_tt | models | tt | now | 21 | 1,293 ns | 85,999 | 551 s |
| runs/new1_ss | models | ss | now | 21 | 1,293 ns | 85,987 | 465 s |
| runs/new1_ff | models | ff | now | 21 | 1,373 ns | 91,081 | 514 s |
| runs/new1_pair_tt | analog | tt | now | 19 | 893 ns | 60,920 | 388 s |
| runs/new1_pair_ss | analog | ss | now | 19 | 893 ns | 60,922 | 309 s |
| runs/new1_pair_ff | analog | ff | now | 19 | 893 ns | 60,936 | 320 s |

Every run locks from 3.85 to 4.15 GHz at the first code tried, and none needed a 90 ns rerun. Each input got the coarse code of the deck before, except 3.97 GHz at ss, which took code 8 against 7. Half that input (1.985 GHz) lies almost midway between the two codes: code 7 (from the 5 ps run) free-runs at 1.99356 GHz and code 8 at 1.97671 GHz now, 1.97535 GHz before, so the 0.07% that code 8 moved with the step decided the choice. The analog configuration's figures and codes are the models configuration's, less the sustained range.

| Figure | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| track_err_pct | +0.482 | +0.486 | -0.318 | -0.322 | +1.462 | +1.470 |
| free_ghz | 2.00963 | 2.00972 | 1.97535 | 1.97671 | 2.03834 | 2.03779 |
| iq_deg | 269.892 | 269.914 | 269.849 | 269.849 | 269.978 | 269.950 |
| swing_v | 1.3648 | 1.3655 | 1.3354 | 1.3223 | 1.2927 | 1.3079 |
| idd_ma | 3.847 | 3.849 | 3.551 | 3.546 | 4.038 | 4.041 |
| bank_off_loss_us | 6.75 | 10.32 | 5.82 | 8.25 | 8.46 | 12.72 |
| bank_off_swing_v | 1.111 | 1.111 | 1.180 | 1.160 | 0.800 | 0.797 |
| Sustained steps (low I, low Q, high I, high Q) | 5 5 6 6 | 6 5 6 6 | 6 6 2 3 | 6 6 3 3 | 2 5 9 9 | 2 5 9 9 |
| sustained_low_pct, sustained_high_pct | 2.5, 3 | 2.5, 3 | 3, 1 | 3, 1.5 | 1, 4.5 | 1, 4.5 |

The plate levels agree within 0.05 mV and the swing reached at inj_i within 2 mV. The swing row follows the step. Outside the 5 ps run the deck before stepped 15.4 ps on average at tt, 18.3 ps at ss and 12.1 ps at ff, where the buffers' edges are fastest, against 16 ps now.

The ss high side moved from 1% to 1.5%. Divider I (greatest swing, stepping up) held step 3 with its swing falling 1.75% between the windows, where the deck before read 2.04% against the 2% limit. The same staircase run at 5 ps (build/cpu_study/ss_sustain5, the deck now with only the second staircase run) holds step 3 with 1.25% and fails step 4 with 2.05%, so it also gives 1.5%. That run fails divider Q (greatest swing, stepping down) at step 6, one step earlier than both 16 ps and 20 ps, so at 5 ps the ss low side would read at most 2.5% against 3%. The first staircase run was not repeated at 5 ps.

## What is left

On the shared machine the six runs took 2,547 CPU-s (42 CPU-minutes). The same six runs of the deck before would take about 6,100 CPU-s there, counting the analog configuration's ss and ff runs as equal to the models configuration's. Scaled by each run's ratio to the CPU of the deck before on the quieter machine of the earlier figures (634 s at tt, 525 s at ss and 926 s at ff), the six runs come to about 1,700 CPU-s (29 CPU-minutes), against the plan's 18 CPU-minutes. Counted in time points, a models configuration run at tt spends 27% in the coarse map (the 5 ps tracking run alone is 8%), 44% in the 11 lock points and 29% in the sustained range. The analog configuration's run is the map and the lock points alone.

What remains is the work that the decisions need. Every lock point starts from the operating point and is judged over its last 24 ns, and the span needs every point from 3.85 to 4.15 GHz. The tracking error needs the 5 ps run, and the map feeds the choice of code in both configurations, so the two maps must be taken the same way. A shorter start for the staircase or the lock runs, or a larger step, would move the decisions themselves and was not tried.
