# Divider pair centred on a stand-in load

Each divider node of nqc_divider_pair (out_p and out_n of both nqc_ilfd instances, so i_p, i_n, q_p and q_n) now carries a kit MIM of 3.873 um square, about 30 fF at tt. With the two nqc_output_buffer inputs (about 11 fF) and the 5 fF wire estimate of nqc_top, the dividers free-run within 0.3% of 2.000 GHz at tt at the VCO's own band code. The capacitor is MIM so that it moves with the VCO's band bank over the cap corners.

## Cause

The divider bench and the model bench loaded each divider node with a 3.873 um MIM square as a stand-in for the buffer inputs, and the pair was centred on that load. In nqc_top the nodes carry only the buffer gates and the wire, about 27 fF less at ss, so the dividers free-ran 1.7% (tt), 2.7% (ss) and 3.1% (ff) above the VCO's half frequency at the VCO's band code. At ss the VCO's injection pulled divider I onto 4.0 GHz at a phase where it could not hold its swing (doc/notes/loop-ss-feedback-stall.md).

## Fix

The MIM moved into nqc_ilfd, next to the fixed tank capacitance. The divider bench (benches/divider.sp) and the model bench's decks (benches/model_divider.sp, benches/model_vco.sp) load the pair as nqc_top does, with the four nqc_output_buffer instances into 150 fF plus 10 fF each and the 5 fF wire estimates, and no stand-in. The divider bench feeds each buffer from its own ibias sink and a separate supply, so idd_ma stays the pair's own current. The model decks take the buffer currents from nqc_bias, as the top does.

The divider bench also prints the tracking error. The VCO's band code for 4.0 GHz cannot be measured in that bench, so the deck holds the model bench's lock_band for each corner (8 at tt, 6 at ss, 9 at ff) and tells the corners apart by supply and temperature. The parameter vco_band sets the code at any other corner, where no tracking error is printed otherwise. The first coarse-map run has both dividers at that code, with a 5 ps maximum step, and track_err_pct is the larger of the two errors against 2.000 GHz.

The size was not changed from the stand-in. The tt error is -0.28% with it, and a smaller square would raise ff, the worst corner, above its +1.25%.

## Lock decision

The decision in benches/divider_lock.ctl now needs both outputs phase locked, as before, and each output at least 0.1 V peak to peak over 82 to 90 ns. Neither swing may fall by more than 2% from 74 to 82 ns to 82 to 90 ns. A divider held at the edge of its lock keeps its phase while its swing decays (about 25% in 8 ns in run A of the stall note), so the phase test alone passes it. In the runs below no swing fell by more than 0.04% between the windows, and the largest change was a rise of 0.8%. tests/test_deck_measurements.py covers a decaying swing on I and on Q, a dead Q and a Q with 8 mV of locked swing, which must read as not locked.

## CPU time

The coarse map puts divider I and divider Q on different codes in each run, so the 16 codes take 9 runs, the first at the band code. I at code 8 reads 1.99235 GHz with Q at code 8 and with Q at code 9 (scratch runs at 10 ps), so the two dividers do not pull each other. The sweep stops 5 steps of 30 MHz from 4.0 GHz, one step past each row's limit, so lock_low_ghz and lock_high_ghz read 3.85 and 4.15 GHz where every point locks. The lock runs use a 10 ps maximum step, which gave the same lock decisions and coarse codes as 5 ps at all three corners (see the runs below) in about two thirds of the CPU time. The bench now takes 541 to 651 s a corner, still above the plan's 3 CPU-minutes.

## Runs

Every figure is from the schematic, with ideal 20 uA bias sinks and 0.5 V antiphase injection through 100 ohm. CPU is user plus system time of the whole `signoff sim` command, with up to three runs side by side on a shared machine.

| Run | Folder (build/divider_load) | Sweep step | Band code | I and Q at the band code | track_err_pct | lock_low_ghz | lock_high_ghz | Free-running at coarse 8 | iq_deg | swing_v | idd_ma | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| divider, tt | tt_10ps | 10 ps | 8 | 1.9943 GHz | -0.28 | 3.85 | 4.15 | 1.9943 GHz | 269.98 | 0.907 | 2.99 | 568 s |
| divider, ss | ss_10ps | 10 ps | 6 | 2.0049 GHz | +0.25 | 3.85 | 4.15 | 1.9620 GHz | 269.95 | 0.669 | 2.73 | 541 s |
| divider, ff | ff_10ps | 10 ps | 9 | 2.0250 GHz | +1.25 | 3.85 | 4.15 | 2.0435 GHz | 269.99 | 0.915 | 3.03 | 651 s |
| divider, tt | tt | 5 ps | 8 | 1.9943 GHz | -0.28 | 3.85 | 4.15 | 1.9943 GHz | 269.96 | 0.902 | 2.99 | 839 s |
| divider, ss | ss | 5 ps | 6 | 2.0049 GHz | +0.25 | 3.85 | 4.15 | 1.9620 GHz | 269.96 | 0.664 | 2.73 | 804 s |
| divider, ff | ff | 5 ps | 9 | 2.0250 GHz | +1.25 | 3.85 | 4.15 | 2.0435 GHz | 269.99 | 0.897 | 3.03 | 925 s |

The 10 ps rows are the bench as it stands. The 5 ps rows are the same deck with the lock runs at 5 ps. At every corner the two step sizes chose the same coarse code at every input and reached the same decisions, and swing_v differs by up to 2% (ff).

The bench took 977 s at tt before the change, with 16 map runs and a sweep to 3.70 and 4.30 GHz at 5 ps. Free-running scratch runs with the real load (build/divider_load/scratch, 10 ps, 36 ns) gave -0.38% at tt (band 8), +0.12% at ss (band 6) and +1.10% at ff (band 9), and -0.29% at tt with 5 ps. The lowest code reaches 2.184 GHz at ss and the highest 1.914 GHz at ff, so the coarse bank still covers both ends of the span.

The model bench at ss (`signoff sim signoff/nilquadclock.toml model --corner ss`, folder model_ss) gave lock band 6, divider free-running 1.9603 GHz at coarse 8, coarse step 24.5 MHz, fine step 0.32 MHz, lock range 86.3 MHz, bandwidth 1.59 MHz, phase margin 60.2 deg and lock time 22.7 us (model), in 204 s of CPU. Its command exits non-zero only because no jitter figure is printed, which the model bench does not measure.

The loop bench, the crossings and tt and ff of the model bench were not rerun.
