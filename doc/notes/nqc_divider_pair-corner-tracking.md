# Divider free-running frequency did not follow the VCO over corners

The divider tank was built almost entirely from MIM (the Colpitts capacitors, the fixed tank capacitor and the coarse bank), and MIM falls about 11% at the ff corner and rises about 13% at ss. The free-running frequency at coarse 8 and fine 32 moved +7.1% from tt to ff and -5.8% to ss, while the VCO moves only about +1.1% and -1.1%, so the shared band code left the dividers far from centre and ff missed lock_low_ghz. The Colpitts capacitors and the fixed tank capacitor are now gate capacitors of low-threshold MOSFETs biased in inversion, which move near 1% over corners, and only the coarse bank remains MIM. Output-node cap_var_lvt varactors track in the right direction as well, but they lower the Colpitts share of the tank and stop the ss divider from starting, and the kit's varactor model slows the transient sharply when many instances are used. Capacitance moved from the output node into the Colpitts pair also raised the ss swing, because the negative conductance scales with the series Colpitts capacitance as a share of the whole tank.
