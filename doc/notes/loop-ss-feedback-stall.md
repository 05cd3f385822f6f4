# Loop bench: the feedback clock stalled in the transistor run at ss

In the ten-cycle transistor run at ss (band 6, vctrl 0.695 V from the corner's own VCO measurement, coarse trims 6, fine trims 32), the first four pairs saw errors of -8.8, -11.1, -14.3 and +18.0 ps. The feedback clock then stayed low from 32 ns to 45.7 ns, where it should have risen at about 36.2 ns, while the VCO tank kept its full swing at 4.00 GHz and vctrl stayed near 0.70 V. The reference edge at 36.2 ns therefore held the pump's up output on for 9.4 ns, vctrl rose to 1.6 V and the VCO to 4.05 GHz, and the run ended with 32.23 VCO cycles per reference cycle and the feedback edge 7 ns early. A second run with the divider outputs recorded gives the cause. Divider I does not hold its oscillation at ss. Its differential output at 2 GHz decays from 0.107 V peak at 28 ns to 0.078 V at 38 ns, after the start-up kick of the .ic, and the I buffer's output swing falls with it until ck_i stops crossing mid-supply at about 36 ns. The divider pair at coarse 6 and fine 32, biased by nqc_bias in the whole top, does not sustain its oscillation at ss in this run, where the divider bench (ideal 20 uA bias, coarse 8) found 0.62 V of swing. The ten-cycle run at ss fails its count and correction rows until the divider pair starts and holds its swing there.

## Cause

The dividers are detuned, not under-biased. In nqc_top each divider node carries only the gates of two output buffers, 11.1 fF at ss (AC admittance of two nqc_output_buffer inputs at 2 GHz, with 2.3 uS of negative conductance, which is negligible). The divider bench and the model bench load each node with a kit MIM of 3.873 um square instead, 37.8 fF at ss, so the pair was centred about 27 fF heavier than it is in the top. With the real load, the dividers at coarse 8 and fine 32 already free-run 1.7% above 2.000 GHz at tt, and the error grows at ss for two more reasons. At ss the VCO needs band code 6 for 4.0 GHz, two codes below its code 8 at tt, and a coarse step moves the divider by about 1.1% against the VCO's 0.71% band step (28.4 MHz). The dividers' own shift from tt to ss at a fixed code is also slightly smaller than the VCO's (1.2% at code 8 against about 1.4%), because their tank is mostly gate capacitance. Divider I and Q at coarse 6 and fine 32 therefore free-run at 2.053 GHz at ss, 2.7% above the VCO's half frequency. The real VCO's injection (0.74 V amplitude on tank_p) then pulls the divider onto 4.000 GHz but holds it at a phase where the injection's gain does not cover the tank's loss, so the output decays while locked. This is the stall in the loop bench, where divider I decayed at exactly 4.0000 GHz and grew again to 0.53 V once vctrl had driven the VCO to 4.05 GHz, nearer the divider's own frequency.

The bias current is not a factor. nqc_bias delivers 19.93 uA to the divider pair in every ss run below, against the benches' ideal 20 uA, so no run with an ideal source was needed. The kick is not a factor either, because there is no sustained state at coarse 6 with the real load to reach. A kick of 0.3 V a side decays to below 10 mV within 30 ns, like the 5 mV kick.

## Runs

Every run is the divider pair with its two centre-tapped coils, both biased by nqc_bias, from the loop bench's own header and cells, at ss (1.71 V, 105 C, high R and C) except runs N to Q (tt at 1.8 V and 27 C, ff at 1.89 V and -40 C), fine 32 for I and Q, trap integration at a 5 ps maximum step and one thread. Decks and data are in build/ssdiv. Runs A to F and M take the injection from nqc_vco at band 6 with vctrl held at 0.695 V (4.000 GHz, the loop bench's lock point). The load is either the four nqc_output_buffer instances of nqc_top into 160 fF each ("buffers"), or the benches' 3.873 um MIM square ("MIM"), each with the 5 fF wire estimate. The table gives the peak differential output of each divider.

| Run | Coarse | Load | Kick (V a side) | I, Q at 6 ns (V) | I, Q at 20 ns (V) | I, Q at 38 ns (V) |
|---|---|---|---|---|---|---|
| A | 6 | buffers | 0.005 | 0.212, 0.055 | 0.136, 0.056 | 0.068, 0.034 |
| B | 6 | MIM | 0.005 | 0.364, 0.014 | 0.569, 0.124 | 0.567, 0.551 |
| C | 8 | buffers | 0.005 | 0.332, 0.050 | 0.551, 0.326 | 0.553, 0.549 |
| D | 7 | buffers | 0.005 | 0.322, 0.006 | 0.510, 0.031 | 0.510, 0.292 |
| E | 5 | MIM | 0.005 | 0.294, 0.054 | 0.384, 0.178 | 0.380, 0.361 |
| F | 6 | buffers | 0.3 | 0.234, 0.529 | 0.140, 0.086 | 0.008, 0.005 |
| M | 6 | buffers and MIM | 0.005 | 0.440, 0.066 | 0.588, 0.362 | 0.588, 0.585 |

Run A reproduces the loop bench (divider I at 0.107 V at 28 ns in the loop and 0.097 V here), and both dividers fail in it, not I alone. Which of the two lasts longer depends only on the kick's phase against its injection. Run B is the model bench's VCO-with-divider case and reproduces its result. Runs K and L replace the VCO with a sine at 4.0 GHz, coarse 6 and buffers. With the divider bench's 0.5 V through 100 Ohm (K) the dividers do not lock and end at 0.060 and 0.092 V. With 0.74 V through 20 Ohm, the VCO's own swing (L), they lock and decay to 0.037 and 0.058 V by 38 ns, as with the VCO.

Runs G to J and N to R start from the 5 mV kick with no injection and give the free-running frequency over 4 to 12 ns. Every divider grows on its own in these runs, so the pair does oscillate at ss with nqc_bias. The strong injection at a large detuning is what stops it.

| Run | Corner | Coarse (the VCO's code there) | Load | Free-running (GHz) | Above 2.000 GHz |
|---|---|---|---|---|---|
| G | ss | 6 | buffers | 2.0532 | 2.66% |
| H | ss | 8 | buffers | 2.0088 | 0.44% |
| I | ss | 6 | MIM | 2.0192 | 0.96% |
| J | ss | 8 | MIM | 1.9770 | -1.15% |
| R | ss | 6 | buffers and MIM | 2.0050 | 0.25% |
| P | tt | 8 | buffers | 2.0334 | 1.67% |
| Q | tt | 8 | buffers and MIM | 1.9930 | -0.35% |
| N | ff | 9 | buffers | 2.0613 | 3.07% |
| O | ff | 9 | buffers and MIM | 2.0254 | 1.27% |

Because a coarse step moves the divider about 0.4% more than the VCO, the divider's error grows by that much for every code by which a corner moves the VCO's band. With the real load at ss, the divider held its swing at coarse 7 (D), about 1.5% above by interpolation between G and H, and lost it at 2.7% (A). The architecture's budget of at least 4.5% of lock at the VCO's injection swing is therefore not met at ss. The divider bench does not show this, because its lock decision accepts a phase-locked I output of 0.1 V peak to peak at 82 to 90 ns and does not look at Q's swing or at whether the swing is decaying. A decaying divider such as run A still passes it at 90 ns. The tracking figures in signoff/pending (+0.7% tt, +0.2% ss) come from coarse 8 at every corner with the MIM load, not from the VCO's own code with the real buffers. Measured that way, tracking is +1.7% at tt, +2.7% at ss and +3.1% at ff (ff at -40 C).

## Proposed fix

No circuit in spice/ was changed. The fix is to give each divider node the capacitance that the divider and model benches centred it with, as a kit MIM inside nqc_divider_pair (the 3.873 um square of the benches, 30 fF nominal, on i_p, i_n, q_p and q_n). Because that capacitor is MIM, it moves with the VCO's tank over corners. With it and the real buffers, the free-running error at the VCO's own code falls to +0.25% at ss, -0.35% at tt and +1.27% at ff (runs R, Q and O), inside the 2% budget at all three. In run M, with the same load at ss and the VCO at band 6, both dividers grow from the 5 mV kick to 0.59 V by 26 ns and hold it. The change also needs the following before it can land:

- The divider, model and outputs benches should load the pair with four nqc_output_buffer instances rather than the MIM stand-in. Otherwise they will count the capacitor twice.
- The divider bench's lock decision should need both outputs above the swing limit and not falling between its windows, and tracking should be reported at the VCO's own code at each corner.
- The fine-trim centre and the divider bench's lock span should be rerun at tt, ss and ff, including the ff low end (L3), since the extra capacitance lowers every coarse code's frequency by about 2%.

A more general alternative is to make the divider's fixed tank the same MIM share as the VCO's, so that the shared code tracks by construction. That is a larger redesign of nqc_ilfd.

## Coverage and CPU time

The whole loop bench was not rerun, and neither was the divider bench. No corner crossing was run, and ff was checked only free-running. CPU time per run is given below. A and B were not timed, but they are the decks of C and E at coarse 6. The AC run of the buffer input took under a second. The timed runs add up to 12 CPU-minutes, and about 16 with A, B and two decks discarded for a netlist error.

| Run | A | B | C | D | E | F | G | H | I | J | K | L | M | N | O | P | Q | R |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CPU (s) | not timed | not timed | 106 | 121 | 74 | 124 | 17 | 16 | 8 | 8 | 48 | 45 | 95 | 16 | 13 | 18 | 12 | 12 |

## Resolution

The proposed fix was made. Each divider node carries the 30 fF MIM inside nqc_divider_pair, and the divider and model benches load the pair with the four buffers (doc/notes/nqc_divider_pair-buffer-load.md). The loop bench at ss (`signoff sim signoff/nilquadclock.toml loop --corner ss`, schematic) then ran its ten-cycle transistor run without a stall. It counted 31.998 VCO cycles a reference cycle, and the VCO sat 0.28 MHz from 4.0 GHz at the lock point. Its correction row is taken up in doc/notes/loop-ss-correction-first-pair.md.
