# Outputs bench: one band a corner does not suit every mismatch sample

The outputs bench takes the VCO's band and a first vctrl from a table, one entry a process corner, measures the VCO in the first 12 ns of its main run and moves vctrl by the table's Kvco to reach 4.0 GHz. It stops where that vctrl falls outside 0.5 to 1.3 V.

## Finding

On the extracted pair (`signoff run signoff/nilquadclock.toml` in the working tree, table 8, 6 and 9), 7 of the 15 runs stopped there. The VCO at the table's band and vctrl ran at 4.0475 and 3.9699 GHz in ff samples 1 and 3, and at 4.028 to 4.038 GHz in the five ss samples, while the model bench, which runs without mismatch, put the lock points at band 8 (0.917 V), 7 (0.948 V) and 9 (0.937 V) at tt, ss and ff. Mismatch alone moves the VCO by up to about 1.2% between samples, more than a band (23 to 28 MHz) either way. Of the other runs, tt sample 4 stopped on the divider detuning check (2.23% at band 8), and tt sample 2 on a detector reading that did not fall with the code.

## Status

Closed. The bench now steps the band per sample as the control logic does, and measures the detuning at the band it ends on (doc/notes/outputs-band-search.md).
