# nqc_bias

## Design

The reference is a beta multiplier. A pfet mirror (w = 16 um, l = 1 um) feeds an nfet diode and a device four times its size, whose source sits on a 4.3 kOhm res_high_po (w = 1.41 um, l = 17.2 um). The nfet unit is w = 16 um, l = 4 um and runs in weak to moderate inversion at 20 uA, so about 86 mV appears across the resistor. Nine output devices of the same unit share the diode's gate (nb), one for each consumer, and sink 20 uA each. The four buffer outputs are identical devices on the same gate line.

An nfet_01v8_lvt injector from vdd charges nb while pb is above nb. In the running state pb sits below nb (0.13 V at typical, a few millivolts at ff and 105 C) and the injector leaks less than 10 pA. When en is low, pb is pulled to vdd and nb to vss, the injector is disconnected from vdd, and neither the core nor the outputs draw current.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | input | high runs the bias, low turns every output off |
| ib_vco, ib_div, ib_cp, ib_buf0 to ib_buf3, ib_det, ib_win | output | nfet drain, sinks 20 uA from the consumer's pfet diode |

## Results

Bench benches/bias.sp loads each output with a pfet diode (w = 4 um, l = 0.5 um) from vdd and 100 fF of routing.

| Figure | tt, 27 C, 1.8 V | ss, 105 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| Output current (uA) | 20.09 | 19.93 | 20.45 |
| Buffer spread (%) | 0 | 0 | 0 |
| Output current with en low (uA) | 2e-5 | 7e-4 | 1e-5 |
| Block supply current (uA) | 40.5 | 40.2 | 41.2 |
| Settled, 10 us ramp (us) | 9.4 | 10.1 | 8.2 |
| Settled, 100 ns ramp (us) | 0.24 | 0.30 | 0.15 |

The current is close to 1/R times a proportional-to-absolute-temperature voltage. It rises about 22 % from 27 C to 105 C and falls 21 % at -40 C, and it follows the resistor corner (-19 % at ss, +30 % at ff, both at 27 C). The paired corners cancel, but combinations outside them span 13 uA (ss, -40 C) to 32 uA (ff, 105 C). Consumers that need an absolute current must tolerate that range.

## Use

The consumer's diode holds each output near 0.58 V at typical, between 0.43 V (ss, -40 C) and 0.71 V (ff, 105 C). The output current changes by 3 % between 0.5 and 1.3 V of drain voltage and by 2.3 % across the supply range. Each output presents roughly 15 fF of drain junction and overlap capacitance. The operating point with en high lands in the running state without an initial condition, including from a nodeset at the zero-current state.
