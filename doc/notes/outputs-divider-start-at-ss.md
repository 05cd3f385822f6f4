# Outputs bench: divider Q started too slowly at ss for the measurement

With the 5 mV a side kick of the loop decks, the outputs bench at ss (build/outputs/corners1, schematic) found no edges on ck_q. At 12 ns divider I swung 0.40 V differentially and divider Q only 0.075 V, too little for the buffer, because divider Q's swing first fell to 0.03 V and then grew by about 13% a nanosecond. Divider Q was locked, at 2.008 GHz against the VCO's 4.017 GHz.

## Fix

The bench kicks each divider by 0.1 V a side (0.2 V differentially). The main run checks that the kick was held at its first point and stops where it was not. At ss both dividers then drove their buffers from the first measurement window on (build/outputs/corners2). The divider's own start-up from a small disturbance at ss is slow, which a start-up test of the divider bench could cover.
