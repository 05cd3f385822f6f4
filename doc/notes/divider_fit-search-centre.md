# Divider fit: searches centred on the tank's peak missed the small ranges

A run of the divider_fit bench at tt centred its lock searches on twice the tank's small-signal peak, 2 x 2.00388 GHz. At 50 mV every run failed at 3.9659, 4.0497, 3.9798 and 4.0357 GHz, and the run was stopped (its folder was not kept).

## Cause

The AC peak of the tank at the core's bias is 2.0039 GHz, while the pair free-runs at 2.0096 GHz in a transient with the same loads (free_running_ghz). The offset, 0.29%, is larger than the locking range at 50 mV, so the search's centre, which it takes as locked, was outside the range.

## Fix

The bench runs the pair free with no injection (benches/divider_fit_free.sp, the divider bench's frequency count) and centres the prediction and every search on twice that frequency. Rategh and Lee take w_r of equation 17 as the free-running frequency, so the prediction uses it too. H_o and Q still come from the AC run.
