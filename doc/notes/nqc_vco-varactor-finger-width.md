# nqc_vco: wide varactor fingers gave almost no tuning

The first tank used one cap_var_lvt of w = 24 um, l = 0.25 um per segment and side, and band 8 moved only 7 MHz over vctrl 0.4 to 1.4 V. Making the varactor wider even raised the frequency, which pointed at loss rather than capacitance. The kit model's gate resistance grows with w/l, so the Q of one finger falls roughly with the square of its width (about 19 at w = 2 um, 4 at w = 10 um and below 1 at w = 24 um, all at 4 GHz), and a low-Q finger hardly adds to the tank's capacitance. Each segment now uses repeated fingers of w = 8 um, which keeps the Q near 6 and gives about 80 MHz over the control range.
