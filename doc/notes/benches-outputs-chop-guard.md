# Outputs bench: chop guard at ss

## Cause

With the dividers centred on the VCO at ss (doc/notes/nqc_divider_pair-tracking-gate-cap.md), every ss run of the outputs bench still stopped: "the detector's reading does not fall as the code rises", with 208 to 236 mV listed at code 32 against a few tens of mV at the other codes. The dividers were locked and in quadrature within about 1 degree (frequencies and spacings read from the run's own waveforms, build/runs/t26_outputs_ss/spec/outputs/ss/codes_0.dat). After each toggle of chop the XOR outputs of nqc_quadrature_detector sat at full level, -1.6 V differential, for about 0.4 ns, and settled 1.1 to 1.4 ns after the toggle at ss, against the bench's guard of 1.2 ns. The first whole period after the guard therefore read about -150 mV in chop state 1 against about +5 mV in the next two, and the exponential fits of the short code windows (6 ns) turned that into readings of 100 to 470 mV.

The logic toggles chop only between its two trim passes, each of which waits 4 clock cycles (128 ns) before a decision, so the detector's slow recovery at ss does not reach the trim. It reaches only this bench, which toggles chop every 3 ns.

## Fix

CHOP_GUARD went from 1.2 to 1.45 ns, which still leaves three whole periods of each 3 ns chop state at 4 GHz. Replaying the bench's segment measurement on the saved waveforms of the failing ss runs with the new guard gives readings that fall with the code in every chop state. The outputs bench at ss then judged all six runs, the nominal and samples 1 to 5 (`signoff sim signoff/nilquadclock.toml outputs --corner ss`, build/runs/t26g_outputs_ss).
