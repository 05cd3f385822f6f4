# nqc_vco: band step above 40 MHz at the slow corner

With a bank LSB of 4.1 um a side, the largest step between adjacent band centres was 37 MHz at tt but 42 MHz at ss. At the high-capacitance corner every MIM of the bank grows while the varactor's range shrinks, so the steps grow and the overlap falls together. The LSB was reduced to 3.38 um a side (about 24 fF) with the switches scaled to match, which gives 32 MHz at tt and 36.5 MHz at ss. The bank is weighted in (w + 0.147 um)^2, because the kit adds 0.147 um to each MIM side, and an area-weighted bank left the step at the MSB transition 8% short.
