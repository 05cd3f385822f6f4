# nqc_feedback_divider, nqc_divider_dummy, nqc_prescaler

## Design

The three cells are built from one true single-phase clock toggle stage of nine transistors. Its sampler (pfet pair and nfet, node a) inverts q while the clock is low, the precharge stage (node b) evaluates on the rising edge, and the output stage drives q to the inverse of its previous value. Each stage therefore divides by 2 on the rising edge of its clock, and its q clocks the next stage.

nqc_feedback_divider is a ripple of four stages followed by an inverter (w = 2 um and 1 um), so out rises when q4 falls. The first stage runs at 2 GHz with 1 um devices (0.5 um for the sampler nfet). Stages 2 to 4 use minimum devices (w = 0.42 um, l = 0.15 um). nqc_divider_dummy is the same first stage with its q loaded by four standalone gates equal to the second stage's clocked devices, so it toggles like the real stage and draws the same input charge. nqc_prescaler is an inverter followed by two minimum stages and an output inverter. The input inverter squares up a slow reference edge, because a stage races when its clocked pfet and nfet conduct together.

Every state of the ripple is a valid count, so the divider needs no reset to divide. From the operating point that ngspice finds, and from random initial voltages on every internal node at each corner, it gives regular 8 ns periods from the first or second fb edge onwards.

## Reset

rst holds the count two input cycles past the terminal count (q1 = 0, q2 = q3 = 1, q4 = 0) and masks fb low through the output nor. The control logic asserts rst (its output fb_rst, retimed on ref's rising edge by nqc_release_retimer) for the last reference cycles before acquire and releases it on the same reference edge as hold. While fb is held, every reference edge leaves the PFD's up output high, so the pump conducts as soon as hold falls and goes on until the next fb edge. The release unmasks fb, which then rises within about 0.1 ns and ends that pulse. The count's own first fb edge follows 15 rising input edges later, so fb lands about one input period earlier than a plain count of 16 would put it, which takes back most of the ck_i to fb delay and the logic's retiming delay. With the retiming delay first taken as 0.3 ns, the release figures below put the error left at the next reference edge between -0.16 and +0.24 ns at tt, +0.03 and +0.43 ns at ss and -0.28 and +0.12 ns at ff over the phase of ck_i (doc/notes/nqc_feedback_divider-acquire-reset.md). nqc_release_retimer releases fb_rst 128, 161 and 103 ps after ref at tt, ss and ff (bench retimer), and the acquire bench on the whole top measures the error at the latest phase of ck_i as +142.5, +380.5 and -17.4 ps (doc/datasheet.md, Acquire).

The input keeps running during reset. A 1 um nfet holds a1 low against the sampler's pfet pair, so b1 stays precharged and each rising input edge pulls q1 low. Stage 2, whose clock q1 is then low, is set by a pfet on q2. Stages 3 and 4 see a clock held high, so they stay in their evaluate phase, and their reset acts on the nodes that evaluate: b3 is pulled low so that q3 is held high by its own pull-up, and in stage 4 a4 is cleared, b4 held high and q4 pulled low. Every reset device is of minimum width except the a1 nfet and the nor's 8 um rst pfet, and only a1's nfet fights its own stage. The nor's q4 pfet is 3 um, so that fb still rises in about 100 ps through the two series pfets (120 ps with 2 um). nqc_divider_dummy carries the same 1 um nfet on a1 with its gate on vss, so the dummy's input load still equals the divider's. rst drives 11.5 um of gate in all, 8 um of it the nor's pfet.

The release is asynchronous to ck_i, so the count's first edge comes 15 input periods after the first rising input edge that follows the release. Where rst falls just before a rising edge of in, a1 may not have charged in time, and q1 then toggles on the following edge, one input period later. The bench's five release phases did not show this.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| all | vdd, vss | supply | 1.71 to 1.89 V |
| nqc_feedback_divider | rst | input | fb_rst from the logic, active high, retimed on ref's rising edge by nqc_release_retimer |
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
| Delay, ck_i rise to fb rise (ps) | 486 | 676 | 363 |
| rst fall to fb rise, worst of the five phases (ns) | 0.077 | 0.090 | 0.065 |
| rst fall to the count's first fb rise, over the five phases (ns) | 7.54 to 7.94 | 7.73 to 8.13 | 7.42 to 7.82 |
| Next fb period, in input periods | 16 | 16 | 16 |
| Highest fb level while rst is high (mV) | 0.29 | 0.56 | 0.15 |
| Highest input frequency that divides by 16 (GHz) | 6.5 | 4.5 | at least 7.0 |
| Supply current, divider, dummy and prescaler (mA) | 0.078 | 0.077 | 0.078 |

The reset devices and the nor lengthen the ck_i to fb delay by 21 ps at tt, 34 ps at ss and 12 ps at ff, and lower the highest input frequency at ss from 5.0 to 4.5 GHz (runs before the reset: 465, 642 and 351 ps, 6.5, 5.0 and at least 7.0 GHz). The count's first fb edge always followed the first rising input edge after release, within one reference period plus the ck_i to fb delay.

In the runs before the reset, the divider drew 42 uA at typical, each dummy 27 uA and each prescaler 3 uA, so the full set of one divider, three dummies and two prescalers drew about 0.13 mA (0.24 mW). The reset adds 4 uA to the bench's total at tt.

## Use

The input capacitance is the charge drawn per rising edge over vdd, averaged over both states of the first stage. At typical fb has 10 to 90 % edges of 98 ps rising and 80 ps falling into the bench load, and fb4 rises in 260 ps into 20 fF. The delay exceeds one input period at ss, which matters only as a fixed phase inside the loop. The count is held on q1 to q4 of the instance. In every deck other than the acquire bench, rst is tied to vss (nqc_top's fb_rst held low), and the divider runs as before.
