# nqc_bias starts late after a slow supply ramp at ss and -40 C

At the crossing of slow devices with -40 C and 1.71 V, the bias bench's slow ramp (0 to vdd in 10 us, en following the supply) reaches 10% of the final current 1.027 us after the ramp ends, so start_slow_ok is 0 against the bench's 1 us. The core stays near its zero-current state for the whole ramp. nb rises only from 0.49 to 0.52 V while pb sits 50 to 130 mV above it, and at -40 C that leaves the low-threshold injector in weak inversion with nanoamperes of drive. Once the supply is final, pb rises far enough for the injector to start the core, which settles about 1.1 us after the ramp ends. The core always starts, and the fast ramp settles in 0.32 us at the same crossing.

Doubling the injector's width (w = 8 um) made the start slightly later (1.091 us after the ramp), so a larger injector is not the fix, and no change was made. The miss is kept as the row crossing_bias_start_slow of crossings/nilquadclock_crossings.toml. The control logic's start state waits 16 cycles (512 ns) from the release of reset, which is shorter than this delay, so reset must not be released before the bias has started.
