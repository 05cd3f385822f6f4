# nqc_bias start-up leg

A stack of two nfet diodes from pb to nb, the usual start-up for a beta multiplier, never started the core. The current through it must also pass the pfet diode, and with a pfet threshold near 1 V the three drops in series need more than 1.8 V, so the stack only passed nanoamperes. The start-up was changed to an injector from vdd into nb with its gate on pb, which needs no pfet in its path and is cut off once pb falls below nb in the running state. With a standard nfet as injector the slow supply ramp still stalled with nb near 0.4 V, because the injector turned off before the core left weak inversion and the 8 pF on nb then charged with nanoamperes. An nfet_01v8_lvt injector of w = 4 um keeps pushing until the pfet mirror conducts, so the slow ramp settles before the supply reaches its final value and the fast ramp within 0.3 us. Its leakage in the running state stays below 10 pA at every corner.
