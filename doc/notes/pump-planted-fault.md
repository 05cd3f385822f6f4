# Pump bench: the down sink at half width is not caught

## Cause

The planted circuit fault for the spur row was first the pump's main down sink drawn at half its width (tests/faults/pump_down_sink_width.patch, 120 um for 240 um). The down current is then about half the up current during the reset pulse, and the idle node takes the difference between comparisons. The loop cancels it with fb leading by 0.8 to 1.0 ns, and the ripple at 125 MHz grows from about 0.1 mV to 6 to 17 mV. Against the limit of -42 dBc that is not enough: the spur reaches -46.95 dBc at tt, -53.72 dBc at ss and -46.10 dBc at ff, so the row passes with the slip in place. A ripple at 125 MHz of about 22 mV is needed to reach -42 dBc at 88 MHz/V. Here the up charge left over in the reset pulse and the lone down pulse that pays for it fall within a nanosecond of each other, so their fundamentals partly cancel.

## Fix

The planted fault is now the hold preset's transmission gate with its gates swapped (tests/faults/pump_hold_gate_swapped.patch). The gate then conducts while hold is low, the divider's foot device is off, and its upper resistor pulls vctrl towards vdd, a leak of 23 to 37 uA over the corners. The loop cancels it with one lone down pulse a comparison, a train of charge against a steady current whose fundamental nothing cancels, and the spur rises above the limit at every corner. The half-width patch stays in tests/faults/ as a slip that the row does not catch, without a [[fault]] entry.

| Slip (patched copy of the project) | Corner | Static offset with the VCO | Ripple at 125 MHz | Spur at the VCO | Bench CPU |
|---|---|---|---|---|---|
| none (build/runs/pump3_C) | tt | +2.32 ps | 0.117 mV | -87.70 dBc | 155 s |
| | ss | -5.75 ps | 0.068 mV | -92.99 dBc | 222 s |
| | ff | +3.80 ps | 0.092 mV | -91.59 dBc | 299 s |
| down sink at half width | tt | -941.50 ps | 12.71 mV | -46.95 dBc | 169 s |
| | ss | -789.13 ps | 6.25 mV | -53.72 dBc | 266 s |
| | ff | -1040.96 ps | 17.37 mV | -46.10 dBc | 389 s |
| hold gate swapped | tt | -691.93 ps | 47.84 mV | -35.44 dBc | 232 s |
| | ss | -867.23 ps | 43.65 mV | -36.85 dBc | 307 s |
| | ff | -885.79 ps | 78.50 mV | -33.00 dBc | 488 s |

Every run is `signoff sim signoff/nilquadclock.toml pump --corner C` in a copy of the project with the patch applied, on the schematic. The half-width run at tt came from the bench before its ripple runs balanced the charge with the VCO on vctrl, and its last ripple run still held +0.14 fC a comparison. The others come from the bench as it stands. A fault reruns the row at every corner, so the swapped gate adds about 17 CPU-minutes to a CI run, most of it at ff, where the charge needs six runs without the VCO and four with it.
