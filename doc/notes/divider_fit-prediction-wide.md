# Divider fit: the predicted range is 1.6 to 3.2 times the measured one

The divider_fit bench at tt (build/runs/fit_tt4, extracted pair) predicts 84.0 MHz of locking range at 50 mV and 840.3 MHz at 500 mV, and the lock runs measure 52.5 and 262.6 MHz. The gap is 60.1% at 50 mV and grows to 220.0% at 500 mV, against the stretch row's 25%.

## What the runs show

The prediction is 1.60 and 1.63 times the measured width at 50 and 100 mV, where both grow in proportion to the amplitude. Above 200 mV the measured range flattens (182.8, 221.6, 236.3 and 262.6 MHz at 200 to 500 mV) while equation 17 stays linear in V_i. The term under the root of equation 18 stays positive, so it does not narrow the prediction. The Q of 13.7 is taken with the core at its bias and includes the core's small-signal conductance at the tank, against the coil's Q of 10.

## Likely cause

The fit follows Rategh and Lee's model, in which the injection and the fed-back output add at one node ahead of the nonlinearity. In this core they do not. The injection drives the lower gates, while the tank's voltage is fed back through the Colpitts capacitors to the cascodes' sources (the tap), so the mixing that locks the divider happens in the cascode, fed by the lower device's current. A fit of the current against the gate voltage alone gives a2 from the lower device's curvature, which is not that mixing. The flattening at large amplitudes is also outside a cubic fitted over the gate's swing, because the half core's current is cut off for part of each cycle once the gate's swing passes about 0.3 V below its bias (the DC sweep's current falls below 10 uA at 0.7 V).

Neither cause was tested by a separate run.

## Status

The row divider_fit stays in signoff/pending with its figure. A fit with x taken at the tap, or a two-input fit of the current against the gate and tap voltages, would follow the circuit more closely, and is not built.
