# Divider fit: the predicted range is 1.6 to 3.2 times the measured one

The divider_fit bench at tt (build/runs/fit_tt4, extracted pair) predicts 84.0 MHz of locking range at 50 mV and 840.3 MHz at 500 mV, and the lock runs measure 52.5 and 262.6 MHz. The gap is 60.1% at 50 mV and grows to 220.0% at 500 mV, against the stretch row's 25%.

## What the runs show

The prediction is 1.60 and 1.63 times the measured width at 50 and 100 mV, where both grow in proportion to the amplitude. Above 200 mV the measured range flattens (182.8, 221.6, 236.3 and 262.6 MHz at 200 to 500 mV) while equation 17 stays linear in V_i. The term under the root of equation 18 stays positive, so it does not narrow the prediction. The Q of 13.7 is taken with the core at its bias and includes the core's small-signal conductance at the tank, against the coil's Q of 10.

## Likely cause

The fit follows Rategh and Lee's model, in which the injection and the fed-back output add at one node ahead of the nonlinearity. In this core they do not. The injection drives the lower gates, while the tank's voltage is fed back through the Colpitts capacitors to the cascodes' sources (the tap), so the mixing that locks the divider happens in the cascode, fed by the lower device's current. A fit of the current against the gate voltage alone gives a2 from the lower device's curvature, which is not that mixing. The flattening at large amplitudes is also outside a cubic fitted over the gate's swing, because the half core's current is cut off for part of each cycle once the gate's swing passes about 0.3 V below its bias (the DC sweep's current falls below 10 uA at 0.7 V).

Both causes were then tried as scratch analyses outside the bench (attempts 2 and 3 below). The bench in CI still computes the prediction of attempt 1.

## Attempt 2: the cubic against the tap

The cubic was fitted to the half core's current against the tap (xpair.xi_s_p), where the fed-back tank voltage meets the current of the lower device. The tap was forced by a source over plus and minus 0.2759 V about its bias of 0.885 V (101 points), with the lower gate and the tail held at their operating points as in benches/divider_fit_sweep.sp. The span is the tap's own amplitude at the largest injection, from an AC run at 4.0192 GHz that gives 0.5518 V at the tap per volt at the source (0.7097 V at the gate). The same AC deck gives the tap's share of the tank voltage at 2.0096 GHz, k = 0.396 at 23 deg. H_o (1314.8 ohm) and Q (13.72) are those of attempt 1.

| Coefficient | Value |
|---|---|
| a0 | 0.9284 mA |
| a1 | -10.653 mS |
| a2 | 27.969 mA/V^2 |
| a3 | 2.365 mA/V^3 |
| Largest residual | 166.2 uA |

The term under the root of equation 18 stays positive at every amplitude, so equation 17 alone sets the prediction. With H_o as in attempt 1 the predicted widths are 5.7 to 11.3 times the measured ones. Rategh and Lee feed the whole output voltage back to the nonlinearity, and in this core the tap sees only k of it, so the loop's H_o becomes k H_o. That form is the better of the two, and it is still 2.2 to 4.5 times too wide.

| Amplitude | Measured width | Predicted, H_o | Gap | Predicted, k H_o | Gap |
|---|---|---|---|---|---|
| 50 mV | 52.5 MHz | 297.3 MHz | 466.2% | 117.7 MHz | 124.1% |
| 100 mV | 102.8 MHz | 594.5 MHz | 478.3% | 235.4 MHz | 128.9% |
| 200 mV | 182.8 MHz | 1189.0 MHz | 550.5% | 470.7 MHz | 157.5% |
| 300 mV | 221.6 MHz | 1783.5 MHz | 704.8% | 706.1 MHz | 218.6% |
| 400 mV | 236.3 MHz | 2378.1 MHz | 906.4% | 941.4 MHz | 298.4% |
| 500 mV | 262.6 MHz | 2972.6 MHz | 1032.0% | 1176.8 MHz | 348.1% |

The best gap_max_pct of attempt 2 is 348.1% at 500 mV (k H_o).

## Attempt 3: two inputs and each amplitude's own swing

The lower device's current was swept against the gate (plus and minus 0.3548 V) and the tap (plus and minus 0.55 V, which holds the tap's injected amplitude at 500 mV and the fed-back swing together) on a grid of 41 by 41 points. The current is the half core's current from the tank plus the current that the tap's source supplies. A cubic in both voltages, with every term up to the third order, fits it within 375.6 uA. Its cross term c11, 1.904 mA/V^2, is the part that mixes the 2w injection at the gate with the w swing at the tap. The mixing current c11 Vg Vt / 2 with Vt = k V_o stands for a2 Vi V_o of equation 17, so a2 becomes c11 k / 2 = 0.377 mA/V^2 with V_i the gate's amplitude. The prediction is then 5.2 to 51.5 MHz (gaps 90.2% at 50 mV to 80.4% at 500 mV). The lower device mixes far too weakly to lock the divider alone, because its drain sees the tap's swing only as a small change of a saturated drain voltage.

Equation 17 was also replaced by its describing-function form, dw/w_r = H_o I_q / (2 Q V_o). Here I_q is the largest quadrature part of the current's w component that the injection adds, taken over the injection's phase and over the sampled waveforms of one cycle. The tank node's amplitude V_o was taken as 0.69 V, half the divider bench's differential swing of 1.38 V peak at 4.0 GHz in the datasheet's divider table, which predates the scaled coarse bank. The tap's swing was taken in phase with the tank node, leaving out the 23 deg of k.

| Amplitude | Measured | Two-input grid, gate and tap | Gap | Cascode against the tap, tap at its bias | Gap | Cascode against the tap, mean balanced | Gap |
|---|---|---|---|---|---|---|---|
| 50 mV | 52.5 MHz | 4.1 MHz | 92.2% | 112.8 MHz | 114.9% | 87.0 MHz | 65.7% |
| 100 mV | 102.8 MHz | 8.3 MHz | 91.9% | 223.8 MHz | 117.7% | 173.3 MHz | 68.6% |
| 200 mV | 182.8 MHz | 17.4 MHz | 90.5% | 432.8 MHz | 136.8% | 341.3 MHz | 86.7% |
| 300 mV | 221.6 MHz | 26.5 MHz | 88.0% | 612.9 MHz | 176.6% | 495.6 MHz | 123.7% |
| 400 mV | 236.3 MHz | 34.8 MHz | 85.3% | 754.5 MHz | 219.3% | 623.5 MHz | 163.9% |
| 500 mV | 262.6 MHz | 43.7 MHz | 83.3% | 856.5 MHz | 226.2% | 720.5 MHz | 174.4% |

The grid column drives the lower device's table with the gate's 2w swing and the tap's w swing (k V_o) and 2w swing. The gate's swing alone gives nearly the same widths (4.1 to 37.6 MHz, gap_max 92.3%). The cascode columns take the half core's current against the tap over 0.335 to 1.655 V (241 points, gate and tail held), with the tap's w and 2w swings. Above about 1.1 V at the tap the cascode is cut off (8 uA at 1.105 V). With the tap at its bias the cascode's mean current rises with the swing. In the circuit the tap's mean rises until the cascode passes the lower device's mean current, so the last column shifts the tap's mean until the two means agree (about 115 mV at 50 mV and 107 mV at 500 mV). The lower device's current above 1.435 V at the tap was held at its value there, because the grid ends there. Even balanced, the cascode's current at rest gives 1.92 V at the tank node through H_o against the 0.69 V assumed, so this quasi-static model does not settle at the swing that the divider reaches.

The best gap_max_pct of attempt 3 is 90.2% at 50 mV (the two-input cubic reduced to c11). The cut-off in the cascode columns bends the prediction (7.6 and 8.3 times from 50 to 500 mV, against 10 for a cubic), but not as far as the lock runs (5.0 times).

No cubic used with equation 17 can follow the measured range, whatever node and span it is fitted over. Equation 17 gives a width in proportion to V_i, and the root of equation 18 only narrows it where it turns negative, which it did at no amplitude in attempts 1 and 2. The measured width per volt of source falls from 1,050 MHz/V at 50 mV to 525 MHz/V at 500 mV. Any prediction in proportion to the amplitude therefore has a gap_max_pct of at least 33.3% (at 700 MHz/V, with 33.3% at both 50 and 500 mV), over the stretch row's 25%.

## Scratch runs

Attempts 2 and 3 are scratch analyses outside the bench, at tt on the extracted pair (signoff extract signoff/nqc_divider_pair.toml nqc_divider_pair) with the schematic coils and the loads of benches/divider_fit_pair.cir. The decks and the script are in build/fit2_scratch and are not part of the project. None of them is a transient run.

| Deck | Analysis | Points | CPU |
|---|---|---|---|
| ac.sp | operating point, AC at 4.0192 and 2.0096 GHz, tank from 1.2 to 2.8 GHz | 803 | 2.0 s |
| tap_sweep.sp | DC, the tap over plus and minus 0.2759 V | 101 | 10.6 s |
| tap_wide.sp | DC, the tap from 0.335 to 1.655 V | 241 | 23.6 s |
| grid_sweep.sp | DC, the gate and the tap, 41 by 41 | 1,681 | 168.8 s |
| analysis.py | the fits, equations 17 and 18 and the describing function | | under 10 s |

The operating point and the AC run reproduce attempt 1's bias (gate 1.002 V, tail 0.166 V, tap 0.885 V), gate coupling (0.7097) and tank (2.00388 GHz, H_o 1314.8 ohm, Q 13.72).

## Status

The row divider_fit stays in signoff/pending with the figures of all three attempts. The bench in CI computes the prediction of attempt 1. A prediction that follows the flattening needs a model in which the range is not in proportion to the injection, for example the tank's swing and the tap's mean solved together at each amplitude. It is not built.
