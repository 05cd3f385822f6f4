# Detector: its own mismatch set the trim's end point

In CI's tt sample 1 of the outputs bench the untrimmed error was 0.79 degrees and the trimmed one 6.38 degrees (code 50 against 32), and at another seed the detector read about 105 mV at true quadrature, so the trim ended 4.9 degrees off. The chop input swapped only the comparator's inputs, so the two SAR passes cancelled the comparator's offset and nothing else. The mismatch of the regeneration latches, the XORs and the averagers stayed in both passes with the same sign and moved the loaded code by the whole of it.

## Cause

Scratch decks with six detectors each, at exact quadrature through the bench's clock sources, read the averaged difference with chop low and high at tt under the kit's mismatch (two seeds, twelve detectors a run). Each device group in turn kept its mismatch while every other device had its mismatch term scaled away (the kit divides the term by the square root of the device's mult parameter, which the device itself does not use).

| Mismatch on | Averaged difference at quadrature, rms | In degrees at 26.5 mV/deg |
|---|---|---|
| every device | 57.5 mV | 2.2 |
| XOR gates alone | 26.8 mV | 1.0 |
| comparator threshold (sweep, every device) | 5.9 mV | 0.2 |

A run with mismatch on the latches alone was stopped before it finished, to make room for the sizing runs, so the latches' share (about 50 mV, or 1.9 degrees) is taken by difference. A clock edge took about 150 ps to reach a latch node at tt: the buffer's edge (70 to 90 ps from 10 to 90% into its 150 fF) passes the rotation gate, the first inverter turns it into a window, and the series stack then pulls the node against a keeper. Every threshold shift in that chain turns into time through a slow edge, and by the kit's own formula its nfet threshold terms are three to four times the plain Pelgrom value at l = 0.15 um and widths under 1 um (56 mV for the 0.42 um keepers, 44 mV for the 0.5 um XOR devices). One degree of the 2 GHz clock is 1.39 ps.

## Fix

Chop now rotates the four clocks a quarter turn ahead of the latches. With chop high, ck_q, ck_qb, ck_ib and ck_i go to the I set, I reset, Q set and Q reset positions through transmission gates. The regenerated I then follows Q and the regenerated Q follows Ibar, so the spacing that the XORs compare becomes 180 degrees minus the true one and the quadrature error changes sign against every offset behind the gates. The logic still XORs each decision with chop, so the two passes end on either side of the true null, each by its own offset, and the rounded mean of their end codes cancels it. The comparator's own input swap was removed, because with both inversions the first decision's sign would invert. Each clock port drives one passing gate in each chop state, so the four loads are equal in both (D2), and order stays on the latch taps, which read the same in both chop states.

The rotation cancels the offset only in the mean. Each pass still ends at its own offset, and the two end codes lie twice that apart, so each pass's own null must stay within 1.5 degrees (D1). The write path and the XORs were therefore resized, and the keepers made longer and weaker so that the stacks finish each write well inside their window.

## Attempts

Each row is a scratch run of four to six detectors at two seeds (the same draws for every candidate, so the rows compare sample by sample) at tt, reading the averaged difference at exact quadrature with chop low.

| Attempt | Sizes against the first rotated cut | Averaged difference at quadrature, rms over 8 | Largest distance from the comparator's threshold | Largest half-difference of the two chop states |
|---|---|---|---|---|
| first rotated cut (committed as "Detector: inputs rotated") | rotation gates 1/2 um, first sizes elsewhere | 57.6 mV | 128.8 mV (4.9 deg at 26.5 mV/deg) | 8.5 mV |
| A | XORs at l = 0.3 (1/2.5 um), input inverters and stacks 1.5 times wider, keepers at l = 0.3, gates 1.5/3 um | 151.7 mV | 395.3 mV | 30.3 mV |
| B | input inverters 1.68/3.36 um, stacks 8 and 4 um, keepers at l = 0.3, gates 2/4 um | 30.7 mV | 65.7 mV | 4.7 mV |
| C | B with the XOR NMOS at 1/0.3 um | 31.2 mV | 58.1 mV | 5.3 mV |
| D | input inverters 2.52/5.04 um, stacks 12 and 6 um, XORs 1/2.5 um, keepers at l = 0.3, gates 2/4 um | 18.0 mV | 41.2 mV | 4.6 mV |
| G (kept) | input inverters 3.36/6.72 um, window chain 0.84/1.68 um, stacks 16 and 8 um, XORs 2/5 um, keepers at l = 0.3, gates 3/6 um | 13.2 mV | 27.9 mV (1.36 deg at 20.5 mV/deg) | 2.8 mV |

A fifth cut (B with the XOR PMOS at 2.5 um) was stopped before it finished, to run G. Attempt A was worse than the first cut in every draw. Its XORs at l = 0.3 put four times the gate capacitance on the latch nodes, the stacks pulled them more slowly, and the write ran on past the end of its window, where the keepers' mismatch sets the edge. The gain fell from 26.5 to 20.5 mV/deg with G, which is the value for XOR outputs that reach both rails (2 x 1.8 V / 180 degrees). The larger first cut's gain came from pulses that did not. The half-difference of the two chop states is what the two passes leave uncancelled, mostly the rotation gates' own mismatch.

G has a cost. Each clock port now carries 38.7 fF at tt against 3.2 fF before the rotation, and the detector draws 2.94 mA at tt against 0.93 mA. Smaller rotation gates and input inverters would cut both, at the price of the uncancelled part and of the first inverter's threshold spread, and were not tried for lack of time.

## Results

`make detector-mismatch` ran the detector bench with sizes G over the tool's fixed samples, 10 at tt and 5 each at ss and ff, on the schematic (build/detector_mismatch). Each sample is listed in doc/datasheet.md. The null after the two passes met its 0.5 degree in every sample, at worst 0.36 degree (tt sample 9). Each pass's own null missed 1.5 degrees in three samples: 1.66 and 1.62 degrees in tt samples 9 and 7 and 1.53 degrees in ss sample 2. Every ff sample met both, with the worst pass at 1.07 degrees (ff sample 2). Before the rotation the same comparison had no cancellation at all, and the first rotated cut read up to 4.9 degrees in a pass in the scratch runs.

The tool draws the same values for the bench's one detector as for the first detector of a scratch deck at the same seed, so the scratch rows above predicted the sweep (tt sample 2 reads 24.55 and 27.89 mV at quadrature in both). The largest pass errors come with the largest difference between the chop states (29.6 against 16.5 mV in tt sample 7), which is also what the two passes leave uncancelled.

The same scratch decks with sizes G, with mismatch on one group at a time, place what is left:

| Mismatch on, sizes G | Averaged difference at quadrature, rms over 8 | Largest half-difference of the two chop states |
|---|---|---|
| every device | 13.2 mV | 2.8 mV |
| latches alone | 12.0 mV | 0.3 mV |
| XOR gates alone | 5.4 mV | 0.1 mV |

The latches' write paths still set most of each pass's offset, and both groups cancel between the chop states, so the uncancelled part comes from the rotation gates. A next attempt would spend area on the input inverters and stacks, where the slow buffer edges meet the threshold spread, rather than on the XORs.

The miss is recorded in signoff/pending (detector_mismatch), as is the cost of sizes G in input load and supply current (detector_load). The outputs bench, which judges the trimmed quadrature on the extracted pair, was not run with the rotated detector here. The model bench at tt (`signoff sim signoff/nilquadclock.toml model --corner tt`, build/runs/model_tt_det) fits the resized detector at 23.2 mV/deg with a 20.0 ns averager, against 25.6 mV/deg and 21.1 ns before, and its loop model still reaches lock with every trim done in 22.7 us. The model bench was not run at ss or ff.
