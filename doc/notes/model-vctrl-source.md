# Model bench: vctrl held through 100 ohm moved by 15 mV

The open-loop VCO runs first held vctrl through 100 ohm against the filter's shunt capacitor. The mean vctrl then sat up to 15 mV away from the source, and the offset changed sign between runs, so each frequency was set against the wrong vctrl. The current behind the offset was not traced further. The runs now hold vctrl through 1 ohm, as the lock bench does, and the fit uses the mean vctrl measured over each window rather than the source's level.
