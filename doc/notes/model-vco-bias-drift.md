# Model bench: VCO frequency drift corrupted Kvco

After the tank's kick the VCO's frequency falls by about 0.2 MHz/ns at 15 ns and still by about 0.05 MHz/ns at 35 ns, following the slow settling of the tail mirror's gate (ib_vco) and the tail node, whose time constant is near 18 ns. Open-loop runs 6 ns apart at vctrl 0.1 V apart differ by about 8 MHz, so the drift alone moved Kvco by up to 15%. The bench now visits the centre vctrl twice (centre, above, centre, below) and fits a quadratic in vctrl plus a linear drift in time to the four frequencies, which gives Kvco and the lock point referred to the last run. The drift still slows over the run, so the lock point is uncertain by about 15 mV (two placements of the runs at tt gave 0.991 and 1.008 V).
