# Loop model idle after a start with en already high

With en high from time 0, the feedback divider model never produced an edge. The enable of the VCO and dividers was an `always @*` block, which Icarus does not run at time 0 unless an input changes, so the enable stayed unknown and the VCO phase stood still. The enable, the output fb and the spacing at the pins are now `always_comb` or continuous assignments. In the same check, two segment updates in one time step could schedule the same count, so a receiver could miss the second one. Each update now gets its own count.
