# Model bench: the range check hid the filter fault

## Cause

The model bench checked every fitted parameter against the logic bench's range table and exited with an error where one lay outside. The planted fault tests/faults/filter_resistor_width.patch halves the loop filter resistor, which takes both r_filter and Icp x R out of the table, so the bench stopped before it printed a bandwidth. signoff counts a command that fails as no value, not as a caught fault, and the CI run of this landing ended SIGNOFF FAIL on that fault alone (faults, filter_resistor_width: no item of spec:bandwidth went from pass to fail).

## Fix

The bench now names each parameter outside its range, prints the count as fits_outside_ranges and goes on to the loop figures. The project's row model_fit_ranges (signoff/nilquadclock.toml) holds the count at 0, so a fit outside the table still fails at its corner. With the fault applied to a copy, the model bench at tt gives 1.148 MHz and 46.2 degrees against 1.4 MHz and 55 degrees, and fits_outside_ranges = 2 (icp_r 2.60 V, r_filter 6.47 kohm), in a scratch copy of the project (signoff sim ... model --corner tt). Without it, the ss run gives 0 (build/runs/fix_model_ss).
