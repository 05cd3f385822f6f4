# Detector: the comparator's decision did not follow its input near zero

The outputs bench measures the detector's comparator by holding avg_iq and avg_iqb through 1 S at vdd/2 plus and minus half a difference, with the clocks stopped, and reading qerr after each rising edge of clk. At tt without mismatch, with chop low and each difference held for seven clk cycles (build/outputs/dev, runs c_*), qerr read 0 at -30, -20, 0, +5 and +10 mV and 1 at -10, -5, +20 and +30 mV, the same in every cycle. The interleaved sweep of that bench found three changes of decision with chop 0 at tt and at ss, and five in each chop state at ff (build/outputs/corners2), and comparator offsets up to about 40 mV across mismatch samples. Near the null the SAR took decisions that did not follow the sign of the error, so the trim could end several codes from the null.

## Cause

The comparator repeated its previous decision for any input below about 15 mV. The probe runs below hold one detector with its 2 GHz clocks stopped, force the averaged nodes through 1 S, and clock it at 125 MHz. They are in build/probe (probe.py writes one deck a run).

| Run | What was tried | What it showed |
|---|---|---|
| c0, c0d | differences -30 to +30 mV rising, then falling, chop low | rising: 0 up to +10 mV and 1 from +20 mV; falling: 1 down to -10 mV and 0 from -20 mV |
| c0r | differences in mixed order | each decision at -10 to +10 mV equals the one before it, so the "wrong way" pattern depends only on the order tried |
| c0r, late precharge | out_p, out_n, node_p and node_n just before each rising edge of clk | all within 0.2 mV of vdd in both stored states, so the reset is complete |
| kick, kick2 | charge drawn from the 1 S holding sources at each clk edge | about 2 fC into each node at the rising edge, with under 0.13 fC between the two, so the kickback onto the averaged nodes is common-mode and too small to matter |
| c1r | as c0r with chop high | the same hysteresis, mirrored |
| c0slow | as c0r with 300 ps clk edges | unchanged, so clock edge timing is not the cause |
| v1 | the NAND latch's gates fed from ideal buffers of out_p and out_n | the decision follows the sign down to 1 mV in any order |

The NAND latch that held the decision hung directly on out_p and out_n, and its input capacitance depended on the state it held. With the latch set, the NMOS on out_n had its source at ground and its drain low, so its channel was formed, while the NMOS on out_p sat above an off device and was nearly cut off. The output that had lost the previous decision therefore carried the larger load, fell more slowly, and lost again.

Under mismatch a second effect showed. The rising edge of clk pulls both comparator inputs (compare_p, compare_n) down by about 90 mV through the input pair, and with 0.84 um chop switches they recovered over several hundred picoseconds at rates set by the switches' own mismatch. With mismatch on the switches alone (run E2, the other devices on a copy of the kit's models without mismatch) the threshold moved by 7 to 29 mV. With mismatch on the StrongARM core alone (run E1) it moved by 9 to 21 mV. Enlarging the input pair alone (fixA) or the latch pairs alone (fixB, fixC) did not reduce the spread.

## Repair

Each StrongARM output now drives one inverter and nothing else, and a NOR latch behind the two inverters holds the decision. The inverters switch low (0.84 um NMOS against 0.42 um PMOS), so that the losing output, which dips to about 1 V near zero input, does not set them. The chop switches are 2 um wide, and each comparator input has a 4 x 4 um MIM capacitor to vss (about 35 fF), so the kick at the clk edge is small and recovers quickly. The input pair is 4 x 0.3 um and the cross-coupled pairs are 2 x 0.3 um, because the kit's threshold mismatch grows steeply below l = 0.3 um. The ports, the clock buffer and qerr's drive are unchanged. The added capacitors sit behind the switches, next to the 7 x 7 um averager capacitors.

## Figures

Probe runs at each corner without mismatch (G_tt, G_ss, G_ff, G_tt1), each level tried after a decision of the other sign:

| Difference (mV) | -30 | -3 | -2 | -1 | -0.5 | +0.5 | +1 | +2 | +3 | +30 |
|---|---|---|---|---|---|---|---|---|---|---|
| qerr, chop low, before (c0r at tt) | 0 | | | | | | | | | 1 |
| qerr, chop low, after (tt, ss, ff) | 0 | 0 | 0 | 0 | 0 | 1 | 1 | 1 | 1 | 1 |
| qerr, chop high, after (tt) | 1 | 1 | 1 | 1 | 1 | 0 | 0 | 0 | 0 | 0 |

Before the repair the decisions between -10 and +10 mV were those of the previous cycle. Thresholds with chop low at tt with mismatch, seeds 1 to 6 (MC_MM_SWITCH set, rising and falling sweeps from -70 to +70 mV in 2 mV steps):

| Run | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Seed 6 | Hysteresis |
|---|---|---|---|---|---|---|---|
| before (orig_s*) | -10 | -46 | 12 | 39 | 34 | 26 | 22 mV |
| NOR latch only (fix1_s*) | -9 | -47 | 12 | 39 | 35 | 25 | at most 2 mV |
| repaired (G_s*) | -1 | -5 | -1 | 19 | -3 | 13 | none |

The repaired comparator's spread is about 10 mV rms with chop low. The two chopped passes of the trim cancel the part after the switches. The detector bench (benches/detector.sp) now sweeps the comparator after its main run, with every other clock stopped: the difference rises from -30 to +30 mV in 4 mV steps and falls back, in each chop state. It prints the most changes of decision in either pass, the threshold (the mean of the two passes), the hysteresis (rising threshold minus falling threshold) and the offset after the switches. The measurement is benches/comparator_sweep.ctl, with its tests in tests/test_deck_measurements.py.

In the detector bench at tt and ss (build/runs/fix_tt, build/runs/fix_ss) the comparator changed its decision once in each pass and each chop state, with thresholds of 0 mV (between -2 and +2 mV) and no hysteresis. The bench then took 622 s of CPU at tt and 574 s at ss on a loaded machine, of which the sweep's run is 11,657 time points against 36,709 for the main run. The bench has not been run at ff, nor with mismatch samples. The ff figures above come from the probe run G_ff.
