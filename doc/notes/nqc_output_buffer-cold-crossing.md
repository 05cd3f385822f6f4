# nqc_output_buffer stops at ss and -40 C

At the crossing of slow devices with -40 C and 1.71 V (high R and C), the buffer bench gives no output edge at all when its tail is fed the 13.05 uA that nqc_bias gives there. The CML tail is ten times the bias current, so it falls to about 130 uA, the CML stage swings about 0.26 V a side, and the first inverter's output (x1) only moves between 0.58 and 1.0 V around its 0.80 V self-bias point. The second inverter's output (x2) then stays between 0.42 and 0.84 V, which is too little to switch the later stages, so out stays low.

The bias current is not the only cause. With the tail fed a fixed 20 uA at the same crossing (`--at ibias=20e-6`), the buffer toggles but gives 43.2% duty (sel 0) and 423 ps of delay. At -40 C and 1.71 V the slow devices do not bring x1 and x2 to the rails within half a 2 GHz period, so every difference between the trip points of successive stages turns into duty error. The same stages give 52.4% at ff, 105 C and 1.71 V with the 31.3 uA found there, and 51.6% at ss with low R and C. The duty thus spreads over about 9% between the crossings at a fixed bias, against the specification's 48 to 52%.

Raising the tail to 1.5 times its current (a copy of the cell with a 15 um tail device) does not close the gap. It brings the cold crossing only to 45.6% and pushes ss to 52.9% and ff at 105 C to 52.7%. A change that moves every corner the same way cannot remove a spread of this size. The buffer needs a duty correction that does not depend on the stages' speed, for example a slow loop that sets the first inverter's bias from the averaged output against vdd/2, and a CML swing that does not follow the absolute bias current. That redesign is not done yet, so the failure is kept as the rows crossing_buffer_duty_sel0 and crossing_buffer_duty_sel1 of crossings/nilquadclock_crossings.toml.

## Present cell

The buffer was later rebuilt for matching (nqc_output_buffer-mismatch.md), with a 600 uA tail on 1.68 kOhm loads, a first inverter ten times wider and a shorter taper. At ss_cold its tail gets about 390 uA from the 13.05 uA bias and the CML stage still swings about 0.65 V a side, so the chain switches and the duty is 48.87% (sel 0) and 49.39% (sel 1). The four crossings give 48.87 to 50.80%, and 49.45 to 50.18% at ss_cold and ff_hot with a fixed 20 uA. The duty loop proposed above was therefore not built, and the two rows now pass.
