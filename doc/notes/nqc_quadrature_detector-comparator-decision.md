# Detector: the comparator's decision does not follow its input near zero

The outputs bench measures the detector's comparator by holding avg_iq and avg_iqb through 1 S at vdd/2 plus and minus half a difference, with the clocks stopped, and reading qerr after each rising edge of clk. The difference is tried from -40 to +40 mV (later to 120 mV) in each chop state.

## Finding

At tt without mismatch, with chop held low and each difference held for seven clk cycles (build/outputs/dev, runs c_*), qerr read 0 at -30, -20, 0, +5 and +10 mV and 1 at -10, -5, +20 and +30 mV, the same in every cycle and with a 10 ps step limit as with 200 ps. The StrongARM itself resolves the wrong way: out_p falls at -10 and -5 mV and out_n at +5 and +10 mV. The bench's interleaved sweep found three changes of decision with chop 0 at tt and at ss, and five in each chop state at ff (build/outputs/corners2). The detector bench checks the decision only at 88 and 92 degrees, about plus and minus 50 mV, where it is right.

## Status

Open. The deck of the block is unchanged. Near the null the SAR takes decisions that do not follow the sign of the error, so the trim can end several codes from the null (at ff, the chop 0 pass ended at code 23 with the null at 30.0). The outputs bench runs the logic's passes on the decisions that the comparator actually made at the nearest tried difference, so its quadrature figures include this effect.
