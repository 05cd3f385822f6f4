# nqc_quadrature_detector

The detector regenerates I and Q in two latches that respond to rising edges only. Each clock port drives one inverter, and a chain of five inverters behind it opens a window of about three stage delays after every rising edge. During the window of ck_i a series PMOS pair pulls i_node high and a series NMOS pair pulls ib_node low, and the window of ck_ib does the opposite. The PMOS window opens one stage earlier than the NMOS window because the PMOS stack is slower. Cross-coupled inverters hold the state between edges. The Q latch is identical and is driven by ck_q and ck_qb. Each latch node therefore moves only on rising edges, so the comparison below nulls the sum of the I-to-Q and Ibar-to-Qbar rising-edge spacings whatever the duty cycles are.

Two complex gates form I xor Q and I xor Qbar from the four latch nodes. Each series pair is split into two half-width pairs with the inputs in swapped order, so both gates see the same switching position for every edge. Each XOR output is averaged by two RC sections (17.5 kohm and 400 fF, then 70 kohm and 100 fF), which give poles near 4 and 12 ns. A transmission-gate chopper passes the two averages to a StrongARM comparator, straight when chop is low and crossed when chop is high, and a 4 x 4 um MIM capacitor on each comparator input absorbs the kick of the clk edge. The comparator evaluates while clk is high. Each of its outputs drives one inverter, and a NOR latch behind the inverters holds the decision through the precharge phase, so the load on the outputs does not depend on the stored decision (doc/notes/nqc_quadrature_detector-comparator-decision.md).

The order flip-flop is a TSPC stage clocked by the inverted ib_node (rising with I) with the inverted qb_node (following Q) as data. With Q lagging I by 90 degrees, Q is low at the rising edge of I.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ib | input | 20 uA bias sink, terminated by a diode-connected PMOS and otherwise unused |
| clk | input | 125 MHz reference, the comparator evaluates on its rising edge |
| chop | input | swaps the comparator inputs when high |
| ck_i, ck_ib, ck_q, ck_qb | input | 2 GHz clocks, CMOS levels |
| qerr | output | with chop low, high when avg(I xor Q) > avg(I xor Qbar), that is when the I-to-Q rising-edge spacing exceeds 90 degrees |
| order | output | ck_q sampled on the rising edge of ck_i, low for the correct order (Q lagging) |

## Results

Figures from benches/detector.sp. The spacing is the delay from the rising edge of ck_i to that of ck_q, with ck_ib and ck_qb the complements. The null shift is the 51% duty case expressed in degrees through the gain.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| qerr at 88 and 92 degrees, chop low | 0, 1 | 0, 1 | 0, 1 | |
| qerr at 88 and 92 degrees, chop high | 1, 0 | 1, 0 | 1, 0 | |
| Averaged difference per degree | 26.4 | 44.1 | 25.2 | mV |
| Averaged difference at 90 degrees | -0.6 | 1.8 | 6.1 | mV |
| Null shift with ck_i at 51% duty | 0.13 | 0.16 | -0.07 | degree |
| order with Q lagging and leading | 0, 1 | 0, 1 | 0, 1 | |
| Comparator, changes of decision from -30 to +30 mV and back, each chop state | 1, 1 | 1, 1 | not run | |
| Comparator threshold, each chop state | 0, 0 | 0, 0 | not run | mV |
| Supply current | 0.94 | 0.88 | 0.99 | mA |

The comparator sweep steps 4 mV, so a threshold of 0 lies between -2 and +2 mV. The gain is higher at ss because the XOR pulses, about 125 ps wide near the null, no longer reach the rails. The sign of the difference is still correct on both sides of 90 degrees. At ff the difference at 90 degrees corresponds to 0.24 degrees.

## Integration

| Item | Value |
|---|---|
| Input capacitance, each clock port | 3.2 fF, one inverter of 0.84/1.68 um |
| Input capacitance, clk | 1.6 fF |
| Clock edge to latch node | about 110 ps at tt |
| qerr drive | inverter of 0.84/1.68 um |
| order drive | inverter of 0.42/0.84 um |
| Settling | a decision is valid about 130 ns after the clocks change |
| Devices | 155 MOSFETs, 4 resistors, 6 MIM capacitors |

No initial conditions are needed. The latches and the order flip-flop take their state from the first clock edges, and the averagers start from the operating point. The averaged nodes are x.avg_iq and x.avg_iqb, and their difference is the analog error signal. The order output is dynamic while the I clock stops, so it is valid only while the 2 GHz clocks run.
