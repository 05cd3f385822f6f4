# Quadrature detector: pulsed NAND latch too slow at 2 GHz

The first regeneration latch was a NAND set-reset pair driven by active-low pulses of about 110 ps from a NAND edge detector. Its outputs were loaded by both XOR gates, the order tap and the opposite NAND, and the 1 um PMOS that had to raise them managed only about 1 V before the pulse ended, so the latch never toggled. Widening the PMOS and buffering the outputs made it toggle, but the path from a clock edge to the XOR inputs grew to about 270 ps and the two latch outputs were both low for about 60 ps at every edge, which left the XOR pulses too narrow to reach the rails. The latch was replaced by cross-coupled inverters written from both sides at once: a series NMOS pair pulls the complement node down during the edge window, and a series PMOS pair, whose window opens one inverter stage earlier to make up for its lower drive, pulls the true node up. The edge-to-node delay is now about 110 ps and the XOR gates are driven directly from the latch nodes.
