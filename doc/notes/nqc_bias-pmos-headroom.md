# nqc_bias pfet mirror headroom

The first core used pfet mirror devices of w = 4 um and l = 2 um, which need about 1.56 V of source-gate voltage at 20 uA. The node pb then fell to 0.14 V and pushed the 1:4 nfet device into triode, so the current was set by the triode device rather than by the beta multiplier law. Widening the mirror to w = 16 um and l = 1 um brings pb to about 0.6 V at typical and 0.45 V at ss and -40 C, which leaves the 1:4 device in saturation. The wide mirror also puts pb below nb in the running state, which the start-up injector relies on to switch off.
