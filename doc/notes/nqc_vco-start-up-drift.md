# nqc_vco: frequency drift after start-up

The first benches started the tank with an initial condition of 1.0 V and 0.8 V, which lies 0.15 V above the tank's own common mode of about 0.75 V. The step reached the varactor gates through the coupling caps, and the gates recovered through their 30 kOhm returns with a time constant of several nanoseconds, so the frequency was still drifting by 1 MHz/ns after 20 ns. The initial condition is now centred on the common mode (0.8 V and 0.6 V) and the returns are 15 kOhm, after which the frequency settles within 1 MHz by 5 ns. The bench counts periods from 8 ns on.
