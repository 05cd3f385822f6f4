# Loop bench: at ff the operating point lost the start-up kick and the dividers never started

At ff (band 9, vctrl 0.921 V from the corner's own VCO measurement) the whole transistor top's operating point failed gmin stepping and source stepping, the latter with a singular matrix inside a varactor of divider I (xtop.xdividers.xi.xv3n.p2), and ngspice then found it with its transient op. That method drops the .ic start state, so the run began with tank_p and tank_n both at 0.743 V and i_p and i_n both at 1.883 V. The VCO started on its own, but the divider pair is symmetric, so without the kick its differential output stayed below 0.5 mV for the whole 24 ns while its common mode followed the 4 GHz injection. ck_i never switched and the pre-run saw no feedback edge. The bench first stopped on the singular matrix message and, once that was accepted, on the missing edges. The run's log check now fails with its own message when ngspice falls back to the transient op, and a singular matrix counts only where no homotopy step solves the point. Why the homotopy fails at ff is not found yet.
