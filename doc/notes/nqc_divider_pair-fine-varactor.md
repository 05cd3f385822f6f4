# Wide, short varactors gave half their drawn step

The fine trim first used cap_var_lvt devices of l = 0.18 um with widths from 1 to 32 um on the source nodes. The 32 um device switched only 17 fF instead of the 37 fF that width scaling from the 1 um device predicts, and its quality factor in accumulation was near 1 at 2 GHz. The fine span came out at half a coarse step and was not monotonic in weight. The fine bits now scale gate area with l from 0.25 to 1 um and w from 1 to 8 um, which gives a nearly linear fine span of 21 MHz (1.07%) at coarse code 8.
