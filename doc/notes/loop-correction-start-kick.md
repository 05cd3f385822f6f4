# Loop bench: the start-up kick hid the sign of the correction

The ten-cycle transistor run first judged the correction by the filter's C1 node over the first three pairs, which had to move with the sign of the preset offset (reference lagging by 8 ps), and by a last error smaller than the first. At tt, with the pump as first landed, the C1 node rose 0.27 mV where the offset asked for a fall. The tank's initial condition couples through the varactors into vctrl, which starts about 20 mV above the preset and relaxes into C1 with the filter's R C2 time constant of about 18 ns, and that charge is larger than the pump's whole response to an 8 ps offset. The bench now takes the vctrl step at each pair against the pair's error, which the kick does not reach. Each side of the step is a line through twelve periods of the 8 GHz ripple on vctrl, fitted to means over whole ripple periods, because a line through the raw samples moved the steps by up to 2 mV. A second rule, that the error where the steps vanish lie nearer zero than the preset offset, was dropped, because with the repaired pump at tt that balance lies at +11 ps. That balance is the loop's static phase offset, which the settling run's offset row judges. The correction has the right sign where the steps grow with the error, with a slope times C2 within a factor of two of the measured pump current, and Kvco is positive.
