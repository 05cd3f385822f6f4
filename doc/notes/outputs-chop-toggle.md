# Outputs bench: reading both rotations of the detector in one run

With the detector's inputs rotated by chop, the two SAR passes see different readings, so the outputs bench must read the XOR outputs in both chop states at every fine code. It toggles chop every few nanoseconds through the main run and sorts the XOR difference, period by period, by the chop state it was taken in.

## Finding

The first version toggled chop every 2 ns and left out the 0.45 ns after each toggle. At tt (build/runs/rot5_tt and rot5b_tt, rotated detector) sample 1 stopped on a reading that did not fall as the code rose, and sample 2 gave spacings of 72 to 84 degrees. Three effects were found in the waveforms:
- The XOR difference takes about 0.8 ns to recover from a toggle. Over one period starting 0.5 to 0.7 ns after the toggle it was still 8 to 16 mV off its later value.
- The rotation's transmission gates kick the four clock lines, so a rising edge within about 0.15 ns after a toggle moved by up to 1.3 degrees and a cycle's duty by up to 0.2 point.
- Leaving the kicked edges out of the edge lists broke the period fit of the spacings, which assumes consecutive edges.

Once these were handled, the readings still did not fall with the code in tt sample 1 (build/runs/rot5c_tt: 84.4, -4.1 and 4.4 mV at codes 16, 26 and 32 in one chop state). Both states' readings drift upward together by 30 to 45 mV from 10 to 32 ns after the start, and still by about 1 mV/ns at 40 ns. Each chop state's reading at a later code is therefore shifted against the earlier ones. The drift is common to both states, so it cancels in their mean but not in either pass alone.

## Fix

Chop toggles every 2.5 ns, and every code step and push of the R1 case falls on a toggle. The first 0.8 ns after a toggle is left out of the readings, and the rest of each half holds three whole periods. Edges within 0.05 ns before to 0.3 ns after a toggle are left out of the spacings and duty pair by pair, with the period still fitted to every edge. Each code keeps the mean of the two states' signals, which settles with the dividers, and every code takes the half-difference of the last code window, which lies nearest the settled offset. The bench prints both at every code and the half-difference at the trimmed code, which moved by 0.7 to 2.8 mV from the last code window in the two tt samples of build/runs/rot6_tt.

## Detector sized for matching

With the detector's later sizing (wider write paths, rotation gates and XORs), both tt samples again stopped on readings that did not fall with the code (build/runs/outputs_tt_sized_first). The XOR difference now swings by up to 1.6 V for about 0.9 ns after a toggle and settles by about 1.2 ns, and the wider rotation gates move the clocks' edges from about 0.1 ns before to 0.7 ns after a toggle (up to 3 degrees on Q to Ibar). Chop now toggles every 3 ns, the readings leave out 1.2 ns after each toggle, and the edges from 0.1 ns before to 0.75 ns after. Code windows are 6 ns (two halves), the trimmed code is held for 9 ns and each push for 6 ns.

## Limit

At ff (build/runs/outputs_ff_first, detector before its sizing) the mean of the two states still drifted between the code windows. The trimmed code's own reading put the null 2.7 and 4.3 codes below the one interpolated through the three codes in samples 4 and 5, which missed the quadrature limit at 1.50 and 1.53 deg with both rising-edge errors negative. Readings taken after a longer settling would remove this, at the cost of CPU.
