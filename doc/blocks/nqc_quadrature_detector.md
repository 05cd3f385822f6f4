# nqc_quadrature_detector

The detector regenerates I and Q in two latches that respond to rising edges only. Each clock port drives one inverter, and a chain of five inverters behind it opens a window of about three stage delays after every rising edge. During the window of ck_i a series PMOS pair pulls i_node high and a series NMOS pair pulls ib_node low, and the window of ck_ib does the opposite. The PMOS window opens one stage earlier than the NMOS window because the PMOS stack is slower. Cross-coupled inverters hold the state between edges. The Q latch is identical and is driven by ck_q and ck_qb. Each latch node therefore moves only on rising edges, so the comparison below nulls the sum of the I-to-Q and Ibar-to-Qbar rising-edge spacings whatever the duty cycles are.

Two complex gates form I xor Q and I xor Qbar from the four latch nodes. Each series pair is split into two half-width pairs with the inputs in swapped order, so both gates see the same switching position for every edge. Each XOR output is averaged by two RC sections (17.5 kohm and 400 fF, then 70 kohm and 100 fF), which give poles near 4 and 12 ns. A transmission-gate chopper passes the two averages to a StrongARM comparator, straight when chop is low and crossed when chop is high. The comparator evaluates while clk is high, and a NAND latch holds its decision through the precharge phase.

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
| Supply current | 0.94 | 0.88 | 0.99 | mA |

The gain is higher at ss because the XOR pulses, about 125 ps wide near the null, no longer reach the rails. The sign of the difference is still correct on both sides of 90 degrees. At ff the difference at 90 degrees corresponds to 0.24 degrees.

## Integration

| Item | Value |
|---|---|
| Input capacitance, each clock port | 3.2 fF, one inverter of 0.84/1.68 um |
| Input capacitance, clk | 1.6 fF |
| Clock edge to latch node | about 110 ps at tt |
| qerr drive | inverter of 0.84/1.68 um |
| order drive | inverter of 0.42/0.84 um |
| Settling | a decision is valid about 130 ns after the clocks change |
| Devices | 151 MOSFETs, 4 resistors, 4 MIM capacitors |

No initial conditions are needed. The latches and the order flip-flop take their state from the first clock edges, and the averagers start from the operating point. The averaged nodes are x.avg_iq and x.avg_iqb, and their difference is the analog error signal. The order output is dynamic while the I clock stops, so it is valid only while the 2 GHz clocks run.
