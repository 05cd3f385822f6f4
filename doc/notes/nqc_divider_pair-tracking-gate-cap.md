# Divider pair: free-running frequency against the VCO over corners

## Cause

With the scaled coarse bank and a 6.5 um output load MIM, the drawn pair's free-running frequency at the lock band sat +1.2% (tt, band 8), -1.2% (ss, band 7) and +3.0% (ff, band 9) from 2 GHz. The figures come from scratch decks run with plain ngspice (build/scratch/trk, not kept): the extracted pair fed by nqc_bias, its coils and buffers, fine code 32, with the VCO in place but disabled, as the outputs bench measures the dividers' free-running frequency. The divider bench of the CI run gave +1.59%, -0.64% and +3.08% at the band code. At ss the VCO's half frequency then lay above the dividers, on the side where their sustained range was 0 to 1%, and the outputs bench stopped in every ss sample.

At a fixed band code the divider moved -3.0% from tt to ss and +3.0% to ff, and the VCO -0.8% and +0.5% (same decks, band 8, vctrl held at 0.9 V). One corner factor at a time, at tt, with an ideal 20 uA in place of the block's bias line:

| Factor | Divider (schematic pair, 6.5 um load MIM, 8 um fixed gate capacitor) | VCO (extracted pair as its load) |
|---|---|---|
| MIM at the high-cap corner | -2.14% | -2.65% |
| 105 C | -1.46% | -0.50% |
| 1.71 V | +0.27% | +0.68% |
| ss device parameters | +0.85% | +1.95% |
| high-resistance corner | +0.11% | +0.16% |

The bias line moves little over the corners (nqc_bias gives 20.9, 20.6 and 21.5 uA at tt, ss and ff, operating point), so the bias current does not cause the spread: the divider's frequency rises 0.59% for 10% more current and the VCO's falls 0.47%, and the high-resistance corner alone takes 18% off the current, which the 105 C of the ss corner gives back. The spread comes from the divider's devices when hot and from the VCO's varactor, which gains frequency with the ss threshold; the divider's own MIM only added to the fall at ss.

## Fix

The output load MIM went from 6.5 um to 2 um, and the fixed gate capacitor Mo from 8 to 27 um (10 fingers of 2.7 um), so that the fixed tank capacitance is gate capacitance, which the oxide corner moves the other way to MIM. With Mo at 28 um the schematic pair's shift from tt fell from -2.49% to -1.57% at ss and from +2.92% to +2.22% at ff. One factor at a time at 28 um:

| Factor | Divider, Mo 28 um | VCO |
|---|---|---|
| MIM, high-cap and low-cap corners | -1.33%, +1.27% | -2.65%, +2.71% |
| 105 C, -40 C | -1.33%, +1.66% | -0.50%, +0.44% |
| 1.71 V, 1.89 V | +0.28%, -0.20% | +0.68%, -0.45% |
| ss and ff device parameters | +0.82%, -0.42% | +1.95%, -1.64% |

The MIM term now tracks the VCO less than before, and temperature and the devices' threshold remain; a divider that matched the VCO on all of them would need a varactor like the VCO's in its tank.

Free-running at the lock band on the extracted pair (scratch decks as above):

| Mo | tt, band 8 | ss, band 7 | ff, band 9 |
|---|---|---|---|
| 8 um with the 6.5 um load MIM | +1.22% | -1.16% | +2.99% |
| 28 um | -0.03% | -1.01% | +1.13% |
| 25 um | +0.86% | -0.16% | +2.02% |

The centre is set on the side where the dividers hold most. The divider bench on the drawn pair with Mo at 25 um (`signoff sim signoff/nqc_divider_pair.toml divider --corner tt,ss,ff`, build/runs/t25_divider) gave a tracking error of +1.05%, +0.22% and +2.02% at the band code, and a sustained range of 3% below and 3% above (tt), 3.5% and 1.5% (ss) and 2.5% and 4.5% (ff), against 4% and 0.5%, 3% and 0%, 4% and 0% before. At ff, though, code 15 free-ran at 1.976 GHz and the span's low end fell to 3.88 GHz against 3.86 (a row met before), so Mo was widened again. The same bench on the drawn pair (build/runs/t26_divider, and worktree copies for 27 and 28 um, build/runs/w27_divider and w28_divider, ss and ff only):

| Mo | Tracking tt, ss, ff | Sustained below and above, tt | ss | ff | Span's low end at ff |
|---|---|---|---|---|---|
| 25 um | +1.05%, +0.22%, +2.02% | 3%, 3% | 3.5%, 1.5% | 2.5%, 4.5% | 3.88 GHz (missed) |
| 26 um | +0.76%, -0.05%, +1.74% | 2.5%, 3% | 3.5%, 1.5% | 1%, 4.5% | 3.88 GHz (missed) |
| 27 um | +0.48%, -0.32%, +1.46% (tt from the CI run) | 2.5%, 3% (CI run) | 3%, 1% | 1%, 4.5% | 3.85 GHz |
| 28 um | not run, -0.58%, +1.19% | not run | 3%, 1.5% | 1%, 4.5% | 3.85 GHz |

Mo is 27 um, the narrowest that keeps the span. The ff low side of 1% at 26 to 28 um is the swing test: divider I's swing fell from 2.95 to 2.41 V over the first steps below the centre and failed the 2% fall between windows at -1.5%, while it stayed phase locked to -2.5% and divider Q, at the same detuning in the other run, held. The plan's 4.2% each side is still missed at every corner (divider_lock_per_code in signoff/pending).

With Mo at 26 um, the outputs bench judged all six ss runs once its chop guard was mended (doc/notes/benches-outputs-chop-guard.md, build/runs/t26g_outputs_ss): the dividers sat 0.5 to 1.4% below the VCO's half frequency, none quenched, and the quadrature error after trim was 0.50 deg (nominal) and 1.64, 1.09, 1.88, 1.70 and 1.29 deg (samples 1 to 5). At tt all six ran through (0.27 deg nominal, 0.72 to 1.95 deg in the samples), and at ff only sample 1 (0.62 deg): the nominal run and samples 2, 4 and 5 stopped on readings that do not fall with the code, and sample 3 on an I-to-Q spacing of 348 deg (build/runs/t26g_outputs_ttff). The outputs bench was not run with Mo at 27 um before the CI run. In the CI run of this landing (Mo 27 um) 14 of 18 runs were judged and none quenched; the dividers sat -0.7 to -0.1% (tt), -1.6 to -1.0% (ss) and +0.4 to +1.8% (ff) from the VCO's half frequency, and the error after trim still missed 1.5 deg in 8 samples (signoff/pending, quadrature).
