# Divider pair: coarse step against the VCO's band step

## Cause

Once the coarse bank was balanced about the tank's axis, each off plate carried less wiring, and the bank's step grew from 8.6 MHz to 22.8 MHz at ss (model bench fit over codes 6 to 10, 1.14% of 2 GHz), against the VCO's band step of 28.4 MHz at 4 GHz (0.71%). A code then moved the dividers 1.6 times as far as the VCO. The band search visits codes up to four away from the lock band, and in the lock-time bench at ss both dividers left their locking range at the second trial, 3.24 us after reset (detuning 1.25 of the range), so the model bench failed at ss.

## Fix

The coarse MIMs were scaled to 0.7 of their area (8.58, 6.07, 4.29 and 3.03 um to 7.18, 5.08, 3.59 and 2.54 um), which with the plates' fixed wiring takes the step down by about 0.6. The output load MIM went from 3.873 to 6.5 um to hold the tank's capacitance at the middle codes. The halves stay balanced (every p and n within 1.6 fF, `make layout-caps`), LVS matches, and the antenna check is clean.

| Corner | Coarse step, before | After | VCO band step | Divider at code 8 |
|---|---|---|---|---|
| tt | | 17.6 MHz | 26.4 MHz | 2.013 GHz |
| ss | 22.8 MHz | 16.8 MHz | 28.4 MHz | 1.962 GHz |
| ff | | 14.8 MHz | 23.5 MHz | 2.061 GHz |

The model bench then runs at every corner (build/runs/bank1_model_*, schematic blocks with the extracted pair). The step is still about 1.3 times the VCO's relative step, and the dividers' free-running frequency moves more over the corners than the VCO's half frequency: at ss the outputs bench finds the dividers 1.9 to 2.4% below the VCO's half frequency at band 7 (build/runs/bank1_outputs_ss), beyond the plan's 2% and the divider's 1.0% sustained range on that side, so the trim is not judged there. That is listed as divider_tracking in signoff/pending.
