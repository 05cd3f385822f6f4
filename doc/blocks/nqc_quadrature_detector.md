# nqc_quadrature_detector

The detector regenerates I and Q in two latches that respond to rising edges only, forms I xor Q and I xor Qbar from them, averages both, and compares the averages on a StrongARM comparator clocked at the reference. Chop rotates the four clock inputs a quarter turn ahead of the latches, so every offset inside the detector changes sign against the quadrature error from one SAR pass to the other and cancels in the mean of their end codes.

## Input rotation

Each latch input (I set, I reset, Q set, Q reset) is a two-way transmission-gate selector. With chop low the latches take ck_i, ck_ib, ck_q and ck_qb, so I is set by ck_i and reset by ck_ib, and Q is set by ck_q and reset by ck_qb. With chop high they take ck_q, ck_qb, ck_ib and ck_i. The regenerated I then follows Q and the regenerated Q follows Ibar, so the spacing that the XORs see is 180 degrees minus the true I-to-Q spacing. The error therefore changes sign while every offset behind the gates keeps its own, and the control logic's XOR of each decision with chop turns both passes into decisions on the same error. The comparator reads the averagers directly, since a second inversion at its inputs would invert the first decision's sign.

Every clock port feeds two gates, one that passes with chop low and one that passes with chop high, so all four ports carry the same load in both chop states. The gates are the only part whose mismatch chopping does not cancel, because a different gate carries each clock in each state, and they are 3/6 um wide to keep that part small.

## Latches, XORs and averagers

Each latch input drives an inverter, and a chain of three inverters behind it opens a window of a few stage delays after every rising edge. During the window of the set input a series PMOS pair pulls i_node high and a series NMOS pair pulls ib_node low, and the window of the reset input does the opposite. The PMOS window opens one stage earlier than the NMOS window because the PMOS stack is slower. Cross-coupled keepers at l = 0.3 um hold the state between edges and are weak enough that the stacks finish every write inside the window. The Q latch is identical. Each latch node therefore moves only on rising edges, so the comparison nulls the sum of the I-to-Q and Ibar-to-Qbar rising-edge spacings whatever the duty cycles are.

The write paths and XORs are sized for matching rather than speed. The buffer's edges take 70 to 90 ps from 10 to 90%, so each mV of threshold shift in an input inverter moves its edge by about 0.06 ps, and each ps that one latch edge moves shifts that pass's null by about 0.4 degree. The kit's NMOS threshold terms at l = 0.15 um are three to four times the plain Pelgrom value below 1 um of width (doc/notes/nqc_quadrature_detector-input-rotation.md).

Two complex gates form I xor Q and I xor Qbar from the four latch nodes. Each series pair is split into two half-width pairs with the inputs in swapped order, so both gates see the same switching position for every edge. Each XOR output is averaged by two RC sections (17.5 kohm and 400 fF, then 70 kohm and 100 fF), and a 4 x 4 um MIM on each averaged node absorbs the kick of the clk edge through the comparator's input pair.

## Comparator and order

The comparator evaluates while clk is high. Each of its outputs drives one inverter, and a NOR latch behind the inverters holds the decision through the precharge phase, so the load on the outputs does not depend on the stored decision (doc/notes/nqc_quadrature_detector-comparator-decision.md).

The order flip-flop is a TSPC stage clocked by the inverted ib_node (rising with I) with the inverted qb_node (following Q) as data. With Q lagging I by 90 degrees, Q is low at the rising edge of I. The rotation maps I, Q onto Q, Ibar, which keep the same order, so order reads the same in both chop states.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ib | input | 20 uA bias sink, terminated by a diode-connected PMOS and otherwise unused |
| clk | input | 125 MHz reference, the comparator evaluates on its rising edge |
| chop | input | rotates the four clock inputs a quarter turn when high |
| ck_i, ck_ib, ck_q, ck_qb | input | 2 GHz clocks, CMOS levels |
| qerr | output | with chop low, high when the I-to-Q rising-edge spacing exceeds 90 degrees; with chop high, high when it is below 90 degrees |
| order | output | ck_q sampled on the rising edge of ck_i, low for the correct order (Q lagging), the same in both chop states |

## Results

The detector bench (benches/detector.sp) drives one detector at exact quadrature from pulse sources with 50 ps edges through 150 ohm into 155 fF each, which gives edges like the output buffers' into their load. It reads the averaged difference at 88, 90 and 92 degrees in both chop states, and the comparator's threshold from a sweep with the 2 GHz clocks stopped. The pass error is the distance of one chopped pass's own null from 90 degrees, where the averaged difference meets the threshold, and the null error is the mean of the two passes' nulls (benches/detector_null.ctl). The bench also prints the capacitance that each clock port presents in both chop states (benches/detector_load.ctl).

The figures at each corner without mismatch, and every sample of `make detector-mismatch` (10 at tt, 5 at ss and 5 at ff), are in doc/datasheet.md. On the schematic, the null error stays within 0.36 degree in every sample, while the pass error reaches 1.66 degrees in tt sample 9 and exceeds 1.5 degrees in three of the twenty samples, which signoff/pending lists.

## Integration

| Item | Value |
|---|---|
| Input capacitance, each clock port, either chop state | 38.7 fF at tt, 40.4 fF at ss, equal within 0.2 fF over ports and chop states |
| Input capacitance, clk | 1.6 fF |
| Supply current at tt | 2.94 mA |
| qerr drive | inverter of 0.84/1.68 um |
| order drive | inverter of 0.42/0.84 um |
| Settling | a decision is valid about 130 ns after the clocks or chop change |
| Devices | 165 MOSFETs, 4 resistors, 6 MIM capacitors |

No initial conditions are needed. The latches and the order flip-flop take their state from the first clock edges, and the averagers start from the operating point. The averaged nodes are x.avg_iq and x.avg_iqb, and their difference is the analog error signal. The order output is dynamic while the I clock stops, so it is valid only while the 2 GHz clocks run.
