# Lock bench: an off-centre tank kick moved the measured lock point

The open-loop runs first started the VCO tank at 1.0 and 0.8 V, above the tank's common mode of about 0.7 V. The step reached the varactor gates through their coupling capacitors, the frequency drifted for tens of nanoseconds, and the measured lock point came out at 0.934 V where the closed loop settled near 0.97 V. The kick is now centred on the common mode (0.8 and 0.6 V) and the frequency is read from 16 ns on, which gives 0.968 V.
