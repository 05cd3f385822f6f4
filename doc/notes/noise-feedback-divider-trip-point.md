# Noise bench: the feedback divider's output nor cannot be held at its trip point cheaply

The first edge deck held a static copy of nqc_feedback_divider with q4 forced by a source and swept that source to find the level where fb sits at mid-supply, so that .noise could read fb's noise voltage at its switching point. The static divider's dynamic nodes float at dc, and every point of the sweep needed gmin stepping. A coarse sweep of 20 mV and a fine sweep of 0.5 mV took 272 CPU-s at tt for a trip point of 0.885 V, more than the whole budget's share of the model bench. The static copy and the sweeps were taken out. The edge deck now gives the fb edge's slew only, and the feedback divider's edge jitter is left out of the budget (noise_feedback_divider in signoff/pending). A copy of the output nor alone, with q4 as a port, would avoid the floating nodes.
