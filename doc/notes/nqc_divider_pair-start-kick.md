# Large start-up kick delayed lock in one divider

An initial differential kick of 0.2 V on both dividers started them within a few nanoseconds, but it gave I and Q the same starting phase. Because their lock points are a quarter of an output cycle apart, one divider could start near its unstable point and took over 30 ns to slip into lock, which the lock test then read as a failure. The testbench now uses a 10 mV kick, so the injection pulls each divider towards its own lock point while the oscillation grows. Near the low end of the span the phase still settles over some tens of nanoseconds, so the lock test looks at windows after 66 ns.
