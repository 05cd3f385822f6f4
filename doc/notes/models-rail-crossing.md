# Rail crossing found after the pump pulse had ended

The pump model predicts when vctrl reaches vdd or vss inside the present segment. The first root search returned the upper end of its bracket, which Newton steps do not move once they converge from below, so a crossing at 115 ps into an up pulse was reported at 170 ps. The pulse ended first, and vctrl was left 36 mV above vdd. The search now returns the converged point, and a run with fb dead and then restarted shows vctrl at the rail and no assertion.
