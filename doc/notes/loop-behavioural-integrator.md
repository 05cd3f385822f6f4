# Behavioural oscillator: the phase integrator's operating point

The behavioural VCO integrates its frequency deviation on a 1 nF capacitor that returns to vss only through 1 TOhm. It ran correctly while vctrl started at its centre of 0.9 V, where the integrated current is zero. Once the lock bench held vctrl at 0.85 and 1.05 V for its open-loop runs, the operating point put millivolts times the 1 TOhm return on the capacitor, billions of volts, and the transient's tolerances then hid the deviation, so both runs measured exactly 4.0 GHz. The bench now starts the integrator at zero with an initial condition.
