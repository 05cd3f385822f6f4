# Zero from a failed free-running measurement

When divider I had fewer than 21 rising crossings after 24 ns, the divider bench set the free-running frequency to 0 and went on. The zero entered the coarse map, which then steered the sweep away from that code, and at code 8 it gave free_ghz = 0 and track_err_pct = -100. The vco bench had the same hazard, because it preset both crossing times to 0, so a band that did not oscillate gave a division by zero. signoff voided such a run only through its own check for a failed meas whose name other lines use, and a run by hand printed the figures. Each measurement now presets its result to a value that a good run cannot give, checks it after the meas, and ends the run with an "Error:" line and exit code 1 where it fails.

The lock decision is the exception, because a missing crossing there means an output that is not locked, and the search needs that answer. signoff still voids a divider run in which such a meas fails, unless the bench lists ti and tq in may_fail. The run at tt has none.
