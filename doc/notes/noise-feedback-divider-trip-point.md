# Noise bench: the feedback divider's output nor at its trip point

The first edge deck held a static copy of nqc_feedback_divider with q4 forced by a source and swept that source to find the level where fb sits at mid-supply, so that .noise could read fb's noise voltage at its switching point. The static divider's dynamic nodes float at dc, and every point of the sweep needed gmin stepping. A coarse sweep of 20 mV and a fine sweep of 0.5 mV took 272 CPU-s at tt for a trip point of 0.885 V, more than the whole budget's share of the model bench, so the static copy was taken out and the feedback divider's edge jitter was left out of the budget.

The edge deck now finds the trip point by 16 halvings of the q4 source between the rails, one .op each, and runs .noise at the last level. Each .op still falls back from dynamic to true gmin stepping, but 17 operating points cost far less than the two sweeps. The static copy is out of reset, with in held low, and carries the PFD and prescaler loads of the switching copy. The q4 source is ideal, so the noise of stage 4's own devices at q4 is not in the figure.
