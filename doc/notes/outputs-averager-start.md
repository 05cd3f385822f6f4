# Outputs bench: the xor reading drifted while the averagers left their operating point

The outputs bench reads the detector as the mean of xor_iq - xor_iqb over whole periods at three fine codes. In the first runs at tt (build/outputs/tt0, schematic) this reading fell from 45 to 20 mV over the last 6 ns at code 32 while the four rising-edge spacings stayed within 0.05 degrees, and the null it gave (code 35.3) disagreed with the spacings, which cross 90 degrees near code 32.

## Cause

At the operating point the clocks are still, so each xor output sits at a rail and its two-section averager starts there. Once the clocks run, the xor outputs supply the averagers' charging current through 17.5 kOhm, and that current shifts their levels, and so their means, for the averagers' 4 and 12 ns time constants.

## Fix

The deck starts the four averager nodes (avg_iq_mid, avg_iq, avg_iqb_mid, avg_iqb) at vdd/2 with the same switches as the oscillator kick. With the xor outputs near 50% high, the averagers then start near their settled level, and the reading at code 32 settled with the spacings (build/outputs/corners2, tt: reading -0.5 mV at code 32, null 31.9).
