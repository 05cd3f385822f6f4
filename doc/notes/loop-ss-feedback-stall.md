# Loop bench: the feedback clock stalled in the transistor run at ss

In the ten-cycle transistor run at ss (band 6, vctrl 0.695 V from the corner's own VCO measurement, coarse trims 6, fine trims 32), the first four pairs saw errors of -8.8, -11.1, -14.3 and +18.0 ps. The feedback clock then stayed low from 32 ns to 45.7 ns, where it should have risen at about 36.2 ns, while the VCO tank kept its full swing at 4.00 GHz and vctrl stayed near 0.70 V. The reference edge at 36.2 ns therefore held the pump's up output on for 9.4 ns, vctrl rose to 1.6 V and the VCO to 4.05 GHz, and the run ended with 32.23 VCO cycles per reference cycle and the feedback edge 7 ns early. A second run with the divider outputs recorded gives the cause. Divider I never reaches its own oscillation at ss. Its differential output at 2 GHz decays from 0.107 V peak at 28 ns to 0.078 V at 38 ns, after the start-up kick of the .ic, and the I buffer's output swing falls with it until ck_i stops crossing mid-supply at about 36 ns. The divider pair at coarse 6 and fine 32, biased by nqc_bias in the whole top, does not sustain its oscillation at ss in this run, where the divider bench (ideal 20 uA bias, coarse 8) found 0.62 V of swing. The ten-cycle run at ss fails its count and correction rows until the divider pair starts and holds its swing there.
