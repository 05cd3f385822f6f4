# Feedback divider: the pump's kick at hold release

## Cause

vctrl slews at Icp / C2, about 0.3 V a ns, so the first pump pulse after hold falls sets how far vctrl moves before the window comparators or the logic can act (vc_high reaches the logic about 64 ns later). With the feedback divider running freely through hold, the first phase error at the PFD is anywhere within a reference period, and an error of a few ns rails vctrl. The feedback divider therefore gets a reset input (rst, driven by the logic's fb_rst) that holds it through the last reference cycles before acquire and releases it with hold on one reference edge.

Two things decide what the reset state must be. First, the PFD has no reset of its own, and every reference edge that arrives while fb is held leaves up high. The pump conducts from the moment hold falls until the next fb edge, so that edge must come at once. Second, in a type-II loop a phase error that repeats every cycle holds vctrl about Icp R times the error over the reference period away from C1's level (5.3 V times the error over 8 ns at tt), so the fb edges after release must also land close to the reference edges, not merely the first one.

## Attempts

The acquire bench (benches/acquire.py, `make acquire`) runs the whole top on transistors at tt, schematic blocks with the extracted divider pair, for about five reference cycles. hold and fb_rst are high from the start, with vctrl at hold's mid-supply preset and the codes of band 8 (where the lock bench starts) or band 9 (one band step low). Both fall 0.3 ns after the second reference edge, as the outputs of a retiming flop would, with 100 ps edges through 1 kohm. The figures below are the first up and dn pulses counted from hold's fall, and vctrl's largest excursion from its level at release, taken on its mean over one ripple period, over the four reference cycles after release.

| Attempt | Reset state | Case | First up, dn | vctrl excursion | fb error at the next four reference edges |
|---|---|---|---|---|---|
| 1 | q1 = q2 = q3 = 0, q4 = 1: fb rises on the first rising ck_i edge after release | band 8 | 914 ps, 181 ps | +0.440 V (to 1.347 V, still rising) | +883 to +748 ps |
| 1 | | band 9 | 980 ps, 181 ps | +0.492 V (to 1.399 V) | +1,002 to +1,023 ps |
| 1 | fb_rst released 7.5 ns after hold, so fb first rises one reference period after hold | band 8 | 8,363 ps, 181 ps | +0.835 V (to 1.742 V) | +357 to +111 ps |
| 2 | two input cycles past terminal count (q1 = 0, q2 = q3 = 1, q4 = 0) with fb masked low by rst: fb rises at release, and the count's first edge 15 input cycles later | band 8 | 375 ps, 182 ps | -0.063 V (0.844 to 0.914 V) | -98 to -89 ps |
| 2 | | band 9 | 375 ps, 182 ps | +0.066 V (0.906 to 0.973 V) | +15 to +171 ps |
| 2 | fb_rst released 7.5 ns after hold | band 8 | 7,875 ps, 180 ps | +0.830 V (to 1.737 V) | -130 to -823 ps |

Attempt 1 kept the first pulse to the wait for a ck_i edge plus the ck_i to fb delay (0.48 ns at tt), but every later fb edge then lagged its reference edge by the same 0.8 to 1.3 ns, including the retiming delay. At about a tenth of a reference period that error kept vctrl rising, and in both bands it passed the window comparator's 1.305 V within four cycles. The late release shows what a reset state that puts the first fb edge one reference period after release does with this PFD: up stays on for the whole period and vctrl reaches 1.74 V.

Attempt 2 masks fb low during reset, so the release itself gives the fb edge that ends the held up pulse, about 0.1 ns later. The count then starts two input cycles past its terminal state, so its first edge comes after 15 rising input edges rather than 16, which takes back the ck_i to fb delay and the retiming delay to within a fraction of an input period. vctrl then stays within 0.07 V of its preset over the four cycles in both bands. At band 9 the VCO runs 26.7 MHz below 4.0 GHz, so the error then grows by about 52 ps a cycle, which the loop takes up as a frequency error, as in any acquire from the band search's last count.

The nor that masks fb first had a 2 um q4 pfet in series with the 8 um rst pfet, and fb then rose in 120 ps against 98 ps before. The loop bench at tt still met its rows, but its settling offset fell from 15.5 to 12.8 ps and the model's gap rose from 14.9% to 19.2%. The model does not see the edge, since its pump charge comes from a PFD deck with an ideal fb edge. With the q4 pfet at 3 um fb rises in about 100 ps, and the loop bench at tt gives 14.8 ps and 15.7%. The attempt 2 figures above are from that final sizing.

## Fix

The reset state, the output nor and the devices that set each stage are described in doc/blocks/nqc_tspc.md, with the tspc bench's release figures at tt, ss and ff. The residual error at the first reference edges depends on the logic's retiming delay (taken here as 0.3 ns), the ck_i to fb delay and the phase of ck_i at release. From the tspc bench's release figures it lies between -0.16 and +0.24 ns at tt, +0.03 and +0.43 ns at ss and -0.28 and +0.12 ns at ff, so vctrl is held within about 0.3 V of its preset at ss by this error alone. Only tt was run on the whole top.

## Runs

| Run | Command | CPU |
|---|---|---|
| Attempt 1, three cases | `make acquire`, which runs `signoff sim signoff/nilquadclock.toml acquire --corner tt --out build/runs/acquire_tt` (its log is kept in build/runs/acquire_tt_attempt1) | 648 s |
| Attempt 2, three cases | the same command (build/runs/acquire_tt) | 711 s |
| Loop bench after attempt 2 | `signoff sim signoff/nilquadclock.toml loop --corner tt --out build/runs/loop_tt` | 1,099 s |
