# Loop static offset: the ideal fb edge and the missing VCO ripple

## Cause

The model takes the pump's net charge at aligned edges from the model bench's PFD deck, which drives fb with an ideal 50 ps edge through 50 ohm and has no VCO on vctrl. At tt that charge is -5.2 fC and the model's static error +13.65 ps, while the lock bench's whole transistor loop ends at a mean of 2.44 ps (loop_static_offset in signoff/pending).

The pump bench measures the same charge with fb from nqc_feedback_divider, whose output edge rises in 95 ps (10 to 90%) at tt, 124 ps at ss and 76 ps at ff into the PFD and the fb prescaler, and then with the VCO on vctrl. In a scratch run of its charge deck at 0.91 V and tt, the ideal edge gave -4.8 fC at aligned edges and the real edge about -0.1 fC, so the edge's shape alone is worth about 12 ps of static offset there. The VCO's 8 GHz ripple on vctrl moves the charge again, by -0.13 fC at tt and +15.9 fC at ff (doc/notes/pump-vco-charge.md).

| Figure (pump bench, build/runs/pump3_tt, _ss and _ff) | tt | ss | ff |
|---|---|---|---|
| Net charge at aligned edges, real fb edge, no VCO | -1.00 fC | +1.28 fC | -15.90 fC |
| Offset of nil charge, no VCO | +2.38 ps | -3.86 ps | +36.43 ps |
| Offset of nil charge with the VCO on vctrl | +2.32 ps | -5.75 ps | +3.80 ps |
| Model bench, ideal edge, charge and static error (the CI run that the datasheet quotes) | -5.19 fC, +12.9 ps | -5.17 fC, +16.0 ps | -7.28 fC, +14.4 ps |

The lock bench's 2.44 ps at tt agrees with the pump bench's +2.32 ps with the VCO.

## What is still open

The model bench's PFD deck still drives fb with the ideal edge and has no VCO, so the model's static error and the loop bench's model row at ss rest on it. The settling runs use the behavioural oscillator, which puts no ripple on vctrl, so at ff they head for the pump's own balance and not for the +3.8 ps with the VCO. Neither bench was changed here.
