# Quadrature after trim: where the misses come from

The outputs bench was run at tt, ss and ff with the settling fix of outputs-settling-from-edges.md (`signoff sim signoff/nilquadclock.toml outputs --corner C -j 3 --out build/runs/o6_C`, extracted divider pair). Of its 18 runs, 14 were judged and 4 stopped, all at ff. The error after trim met 1.5 degrees in 9 of the 14 and missed in tt samples 3 and 4 and ss samples 3 and 4. The datasheet's outputs section has every run. Three causes account for the misses, and none of them is fixed yet.

## Complement skew of the output buffers

The trim moves divider I, so it moves ck_i and ck_ib together. Half the difference between the I pair's complement skew (ck_i to ck_ib less 180 degrees) and the Q pair's therefore stays after any trim. The bench prints both skews at the untrimmed code, at the dividers' tank nodes and at the buffer outputs.

| Skew at the untrimmed code | tt | ss | ff |
|---|---|---|---|
| Dividers, I and Q, every run | within 0.15 deg | within 0.15 deg | within 0.05 deg |
| Outputs, I less Q, without mismatch | -0.38 deg | -0.74 deg | not judged |
| Outputs, I less Q, samples 1 to 5 | -0.82, -2.29, -3.49, -1.92, -2.43 deg | -1.60, -2.70, -4.03, -3.36, -2.62 deg | -1.10, -1.62 deg (samples 1, 2) |

The buffers make the whole difference. Its spread over the five samples (standard deviation 0.96 deg at tt and 0.90 deg at ss) agrees with the buffer bench's 0.75 ps sigma of one buffer's rising-edge delay, which gives 1.08 deg for the difference of two skews (nqc_output_buffer-mismatch.md). Its mean over the samples lies 1.8 deg (tt) and 2.1 deg (ss) below the run without mismatch, about four standard errors, and the same seeds are worst at both corners (sample 3). Half the difference is 1.75 deg in tt sample 3 and 2.02 deg in ss sample 3, so no trim code meets 1.5 degrees there. The offset of the mean was not run down. The feedback divider loads ck_i and a dummy ck_ib, and with iq_swap set the Q buffers run with sel at 1 and the I buffers at 0; either could bias the I pair against the Q pair, and neither was tried alone.

The fix is in the buffers (or their loads), not in the trim: the difference must stay within about 1 degree at three sigma, so the offset of the mean must go and the delay sigma must fall by about a factor of 2.

## The dividers at the edge of their range at ff

At ff the run without mismatch and samples 3, 4 and 5 stopped on "the detector's reading does not fall as the code rises". The edges agree with the readings there. In the run without mismatch the I-to-Q spacing read 88.6 deg at code 32, 97.7 deg at code 16 and 87.6 deg at code 26, so the spacing at 26 lies below its value at 32. The fine bank itself is monotonic: with the VCO off, divider I free-runs at 2024.16, 2020.11, 2018.08, 2017.81 and 2017.37 MHz at codes 16, 26, 31, 32 and 33 (scratch runs of the bench's deck at ff with only the fine code changed), a step of about 0.43 MHz a code and 0.27 MHz across the MSB. Divider I free-runs 1.08% and divider Q 1.25% above the VCO's half frequency there, while the divider bench finds only 1% of sustained range below the free-running frequency at ff (divider_lock_per_code in signoff/pending). Near the end of the range the phase moves steeply with the detuning, and the VCO drifted 1.2 MHz over the three codes with vctrl held, so the spacing follows the drift more than the code. This is the locking margin of divider_lock_per_code and the ff tracking of divider_tracking, and it needs the dividers centred at ff or a wider range.

## The readings at a code step at ss

In ss sample 4 pass 0's null came out at code -7.3 and pass 1's at 41.1, and the trim ended 4.21 deg off. Each window gives one half chop period a state, three cycles long, and after the chop guard the XOR readings still settle with a time constant of about 0.33 ns (pass 1 read 95.2, 64.2 and 58.2 mV on its three cycles at code 38). The fit takes the edges' time constant of 2.7 ns for them and extrapolates that fast transient as if it were the dividers' settling, which put pass 1's reading at code 38 40 mV below its value at code 32. In the CI run before the settling fix, which let the readings set the time constant, the same sample ended at 1.80 deg. The readings need either a longer guard after each chop toggle or a fit that separates the toggle's transient from the dividers' settling; both cost simulated time, which the bench's share of CI's CPU budget does not allow today.

## Other figures

The mean of the two errors at the trimmed code lies within 0.35 deg of zero in 10 of the 14 judged runs, the others being tt sample 1 (-0.72 deg), tt sample 4 (-1.02 deg), ff sample 2 (+0.55 deg) and ss sample 4 (above). The duty lay within 48.38 to 50.33% in every judged run, and the R1 push reached 50.98 to 51.03% on ck_i.
