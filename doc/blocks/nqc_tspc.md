# nqc_feedback_divider, nqc_divider_dummy, nqc_prescaler

## Design

The three cells are built from one true single-phase clock toggle stage of nine transistors. Its sampler (pfet pair and nfet, node a) inverts q while the clock is low, the precharge stage (node b) evaluates on the rising edge, and the output stage drives q to the inverse of its previous value. Each stage therefore divides by 2 on the rising edge of its clock, and its q clocks the next stage.

nqc_feedback_divider is a ripple of four stages followed by an inverter (w = 2 um and 1 um), so out rises when q4 falls. The first stage runs at 2 GHz with 1 um devices (0.5 um for the sampler nfet). Stages 2 to 4 use minimum devices (w = 0.42 um, l = 0.15 um). nqc_divider_dummy is the same first stage with its q loaded by four standalone gates equal to the second stage's clocked devices, so it toggles like the real stage and draws the same input charge. nqc_prescaler is an inverter followed by two minimum stages and an output inverter. The input inverter squares up a slow reference edge, because a stage races when its clocked pfet and nfet conduct together.

Every state of the ripple is a valid count, so the divider needs no reset to divide. From the operating point that ngspice finds, and from random initial voltages on every internal node at each corner, it gives regular 8 ns periods from the first or second fb edge onwards.

## Reset

rst sets the count to q1 = q2 = q3 = 0 and q4 = 1, with fb low, so fb rises on the first rising edge of in after rst falls. The control logic asserts rst (its output fb_rst, retimed on a reference edge) for the last reference cycles before acquire and releases it on the same reference edge as hold. While fb is held, every reference edge leaves the PFD's up output high, so the pump conducts as soon as hold falls and goes on until the first fb edge. Releasing onto the first input edge keeps that first pulse to the ck_i to fb delay plus the wait for the next ck_i edge (doc/notes/nqc_feedback_divider-acquire-reset.md). A reset state that delayed the first fb edge by a whole reference period would leave up on for about 8 ns, which at about 0.3 V a ns drives vctrl to a rail.

The input keeps running during reset. A 1 um nfet holds a1 low against the sampler's pfet pair, so b1 stays precharged and each rising input edge pulls q1 low, and the later stages, whose clocks have stopped, are set by one minimum device each on q2, q3 (nfets) and q4 (a pfet driven by a minimum inverter on rst). nqc_divider_dummy carries the same 1 um nfet on a1 with its gate on vss, so the dummy's input load still equals the divider's. rst drives 2.7 um of gate in all.

The release is asynchronous to ck_i. Where rst falls just before a rising edge of in, a1 may not have charged in time, and q1 then toggles on the following edge, which delays the first fb edge by one input period. The bench's five release phases did not show this.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| all | vdd, vss | supply | 1.71 to 1.89 V |
| nqc_feedback_divider | rst | input | fb_rst from the logic, active high, retimed on a reference edge |
| nqc_feedback_divider | in | input | ck_i, 2.0 GHz rail to rail |
| nqc_feedback_divider | out | output | fb, 125 MHz rail to rail |
| nqc_divider_dummy | in | input | ck_ib, ck_q or ck_qb |
| nqc_prescaler | in | input | fb or ref, 50 to 200 MHz rail to rail |
| nqc_prescaler | out | output | fb4 or the logic clock, input divided by 4 |

## Results

Bench benches/tspc.sp drives the divider and the dummy from twin 2 GHz pulse sources with 35 ps edges through 50 ohm. fb carries 5 fF for the pfd input, 5 fF of wire and a prescaler, whose output carries 20 fF. rst is driven as the logic's retimed output would drive it, with 100 ps edges through 1 kohm, and is held low except in the release runs. Each release run sets rst from 2 ns to 10 ns plus a phase, with five phases a fifth of the input period apart. The figures are from `signoff sim signoff/nilquadclock.toml tspc --corner C --out build/runs/tspc_C`, on the schematic.

| Figure | tt, 27 C, 1.8 V | ss, 105 C, 1.71 V | ff, -40 C, 1.89 V |
|---|---|---|---|
| fb frequency (MHz) | 125 | 125 | 125 |
| Divide ratio, fb | 16 | 16 | 16 |
| Divide ratio, prescaler on fb | 4 | 4 | 4 |
| Input capacitance, divider (fF) | 4.26 | 4.23 | 4.31 |
| Input capacitance, dummy (fF) | 4.26 | 4.24 | 4.31 |
| Delay, ck_i rise to fb rise (ps) | 480 | 666 | 361 |
| rst fall to the first fb rise, over the five phases (ns) | 0.55 to 0.95 | 0.74 to 1.14 | 0.43 to 0.83 |
| First to second fb rise after release, in input periods, worst phase | 15.99 | 15.97 | 16.00 |
| Highest fb level while rst is high (uV) | 1.5 | 4.8 | 7.8 |
| Highest input frequency that divides by 16 (GHz) | 6.5 | 4.5 | at least 7.0 |
| Supply current, divider, dummy and prescaler (mA) | 0.077 | 0.076 | 0.077 |

The reset devices add their drains to q2, q3 and q4, which lengthens the ck_i to fb delay by 15 ps at tt, 24 ps at ss and 10 ps at ff, and lowers the highest input frequency at ss from 5.0 to 4.5 GHz (runs before the reset: 465, 642 and 351 ps, 6.5, 5.0 and at least 7.0 GHz). At all five phases the first fb edge followed the first rising input edge after release, well within one reference period plus the ck_i to fb delay. The first period after release is up to 15 ps shorter than the steady ones (worst phase at ss), so the first fb edge lags its ck_i edge by that much more than a steady edge does.

In the runs before the reset, the divider drew 42 uA at typical, each dummy 27 uA and each prescaler 3 uA, so the full set of one divider, three dummies and two prescalers drew about 0.13 mA (0.24 mW). The reset devices add 3 uA to the bench's total at tt. The prescaler divides by 4 from 50 to 300 MHz at ss and ff, with 35 ps and with 1 ns input edges. The divider divides by 16 from 1.0 GHz upwards at every corner.

## Use

The input capacitance is the charge drawn per rising edge over vdd, averaged over both states of the first stage. At typical fb has 10 to 90 % edges of 98 ps rising and 80 ps falling into the bench load, and fb4 rises in 260 ps into 20 fF. The delay exceeds one input period at ss, which matters only as a fixed phase inside the loop. The count is held on q1 to q4 of the instance. In every deck other than the acquire bench, rst is tied to vss (nqc_top's fb_rst held low), and the divider runs as before.
