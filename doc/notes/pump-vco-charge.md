# Pump bench: the VCO's ripple moves the pump's charge

## Cause

The pump bench first found the static offset on a deck without the VCO (PFD, pump, filter, vctrl window and feedback divider), where the pump's net charge a comparison is nil, and ran its ripple deck with the VCO on vctrl at that offset. At ff that offset is +36.4 ps, and there the ripple run delivered +15.8 fC a comparison. The sawtooth of that charge gave 3.2 mV at 125 MHz and a spur of -60.7 dBc (build/runs/pump_ff). A loop does not sit at that offset, because it settles where the charge with the VCO's ripple on vctrl is nil.

The VCO's varactor wells put 27.6 mV peak to peak at 8 GHz on vctrl at tt, 18.5 mV at ss and 39.7 mV at ff, and at the pump's own balance that ripple adds -0.13, +0.63 and +15.9 fC a comparison. How the ripple turns into charge inside the pump was not isolated. The part that follows the ripple's phase at the comparison was about 0.55 fC either way in a scratch run at tt whose VCO beat against 4.0 GHz (doc/notes/pump-ripple-repeat.md). It was not measured at ff, where the VCO runs within 0.1 MHz of 4.0 GHz and the phase stays put.

## Fix

The ripple runs now move fb until their own net charge is within 0.2 fC. The first runs at the pump's own balance, the second steps by that charge over the slope of the runs without the VCO, and later ones take the secant through the ripple runs.

| Corner (folder) | Ripple run | fb against ref | Net charge a comparison | Spur |
|---|---|---|---|---|
| ff (build/runs/pump3_ff) | 1 | +36.23 ps | +15.842 fC | |
| | 2 | -0.74 ps | -2.323 fC | |
| | 3 | +3.80 ps | +0.025 fC | -91.59 dBc |
| ss (build/runs/pump3_ss) | 1 | -3.86 ps | +0.632 fC | -86.84 dBc (earlier bench, build/runs/pump_ss) |
| | 2 | -5.75 ps | -0.009 fC | -92.99 dBc |
| tt (build/runs/pump3_tt) | 1 | +2.32 ps | -0.160 fC | -87.70 dBc |

At ss the first run's 0.63 fC alone moved the spur by 6 dB, so near -90 dBc the spur is good to a few dB. The ripple runs cost about 70 CPU-s each, and ff needs three, so the bench takes 299 CPU-s there against 155 at tt.

The loop bench's settling run uses the behavioural oscillator, which puts no ripple on vctrl, so it settles towards the pump's own balance and not towards the offset with the VCO.
