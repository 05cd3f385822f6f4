# Outputs bench: a stepped trim source stalled the transient

The outputs bench moves divider I's fine code between stops of one transient (`alter` and `resume` in an interactive ngspice process). In the first version each code bit was a voltage source behind 1 kOhm. After the step from code 32 to 24 at 22 ns the run stopped at 22.09 ns with "Timestep too small; trouble with node ib_vco" (tt, schematic, build/outputs/tt0). The altered source jumps by 1.8 V between two time points with no breakpoint, and the trapezoidal step control did not recover.

## Fix

Each bit of the fine code is now its Norton equivalent, a current source of vdd/1 kOhm into 1 kOhm, with 100 fF across it. A step of the current gives a voltage that moves with a 100 ps time constant, and the transient continues through all four code changes. The same form is used for iq_swap. vctrl is still a voltage source behind 1 ohm, since its correction of a few tens of millivolts runs through without trouble.
