# nqc_feedback_divider, nqc_divider_dummy, nqc_prescaler

## Design

The three cells are built from one true single-phase clock toggle stage of nine transistors. Its sampler (pfet pair and nfet, node a) inverts q while the clock is low, the precharge stage (node b) evaluates on the rising edge, and the output stage drives q to the inverse of its previous value. Each stage therefore divides by 2 on the rising edge of its clock, and its q clocks the next stage.

nqc_feedback_divider is a ripple of four stages followed by an inverter (w = 2 um and 1 um), so out rises when q4 falls. The first stage runs at 2 GHz with 1 um devices (0.5 um for the sampler nfet). Stages 2 to 4 use minimum devices (w = 0.42 um, l = 0.15 um). nqc_divider_dummy is the same first stage with its q loaded by four standalone gates equal to the second stage's clocked devices, so it toggles like the real stage and draws the same input charge. nqc_prescaler is an inverter followed by two minimum stages and an output inverter. The input inverter squares up a slow reference edge, because a stage races when its clocked pfet and nfet conduct together.

Every state of the ripple is a valid count, so no reset is needed. From the operating point that ngspice finds, and from random initial voltages on every internal node at each corner, the divider gives regular 8 ns periods from the first or second fb edge onwards.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| all | vdd, vss | supply | 1.71 to 1.89 V |
| nqc_feedback_divider | in | input | ck_i, 2.0 GHz rail to rail |
| nqc_feedback_divider | out | output | fb, 125 MHz rail to rail |
| nqc_divider_dummy | in | input | ck_ib, ck_q or ck_qb |
| nqc_prescaler | in | input | fb or ref, 50 to 200 MHz rail to rail |
| nqc_prescaler | out | output | fb4 or the logic clock, input divided by 4 |

## Results

Bench benches/tspc.sp drives the divider and the dummy from twin 2 GHz pulse sources with 35 ps edges through 50 ohm. fb carries 5 fF for the pfd input, 5 fF of wire and a prescaler, whose output carries 20 fF.

| Figure | tt, 27 C, 1.8 V | ss, 105 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| fb frequency (MHz) | 125 | 125 | 125 |
| Divide ratio, fb | 16 | 16 | 16 |
| Divide ratio, prescaler on fb | 4 | 4 | 4 |
| Input capacitance, divider (fF) | 4.26 | 4.24 | 4.31 |
| Input capacitance, dummy (fF) | 4.27 | 4.24 | 4.31 |
| Delay, ck_i rise to fb rise (ps) | 465 | 642 | 351 |
| Highest input frequency that divides by 16 (GHz) | 6.5 | 5.0 | at least 7.0 |
| Supply current, divider, dummy and prescaler (mA) | 0.074 | 0.073 | 0.074 |

At typical the divider draws 42 uA, each dummy 27 uA and each prescaler 3 uA, so the full set of one divider, three dummies and two prescalers draws about 0.13 mA (0.24 mW). The prescaler divides by 4 from 50 to 300 MHz at ss and ff, with 35 ps and with 1 ns input edges. The divider divides by 16 from 1.0 GHz upwards at every corner.

## Use

The input capacitance is the charge drawn per rising edge over vdd, averaged over both states of the first stage. At typical fb has 10 to 90 % edges of 98 ps rising and 80 ps falling into the bench load, and fb4 rises in 260 ps into 20 fF. The delay exceeds one input period at ss, which matters only as a fixed phase inside the loop. The count is held on q1 to q4 of the instance. An initial condition of q1 = q2 = q3 = 0 and q4 = vdd, with the input low, makes fb rise on the first rising edge of the input after one delay.
