# Output buffer mismatch

The buffer's CML pair takes the divider's tank nodes, and only cml_p is AC-coupled into the self-biased first inverter. The coupling removes any DC offset of the pair and its loads, so the pair's own mismatch hardly moves the edges. What moves them is the first inverter. Its input is a slow 2 GHz sine of about 1 V peak to peak, so its output edges take tens of picoseconds, and each edge is timed by the drive of the device that pulls it (M1n for the falling edge of x1, which gives the rising edge of out). A threshold shift in that device moves the edge directly, and the self-bias does not remove it. The buffer now keeps the first inverter's devices wide and its input fast, and its rising-edge delay spreads 12 times less than before.

## Cause

Each device in turn was given a 10 mV gate offset (a series source; a 1% longer body for the resistors) in the buffer testbench at tt without mismatch, and the shift of the sel 0 rising edge, the sel 1 falling edge and the duty was scaled by the device's threshold sigma from the kit's mismatch terms. The kit multiplies the nfet's term by the same length, width and area factors as its corner shift, which gives 3.16 times the plain Pelgrom value for a w = 0.6, l = 0.15 device. The old M1n therefore had a sigma of 35 mV against 11 mV for the three times wider M1p. scripts/buffer_offsets.py does this sweep.

| Device (old sizes) | Threshold sigma | Rising edge per sigma | Duty per sigma |
|---|---|---|---|
| M1n, w = 0.6 l = 0.15 | 35.3 mV | -7.69 ps | +1.18% |
| M2p, w = 4.5 l = 0.15 | 7.1 mV | +1.07 ps | -0.27% |
| Mbp, w = 2 l = 1 | 4.1 mV | -0.55 ps | +0.05% |
| M1p, w = 1.8 l = 0.15 | 11.3 mV | +0.53 ps | +0.38% |
| M3n, w = 3.5 l = 0.15 | 7.5 mV | -0.52 ps | +0.11% |
| Mbn, w = 2 l = 1 | 2.8 mV | +0.49 ps | -0.04% |
| M2n, w = 1.2 l = 0.15 | 17.2 mV | +0.19 ps | -0.60% |
| Ma1, pair | 8.4 mV | +0.29 ps | +0.01% |
| Root sum of squares, all 23 | | 7.87 ps | 1.41% |

The sum agrees with the kit's own Monte Carlo (8.96 ps and 1.66% over 40 samples), so threshold mismatch in the first two inverters accounts for the spread. The duty of each sample is the same with sel 0 and sel 1 to within 0.2%, which also places the cause after the pair.

The divider's 4 GHz common mode was checked as a second mechanism. A schematic pair locked by 0.5 V of injection at 4.3 GHz (it free-runs at 2.16 GHz) carries 0.127 V of second harmonic on both tank nodes alike, with 0.5 V of fundamental a side. Adding 0.15 V at 4 GHz to the testbench drive leaves the sums at 7.99 ps and 1.48%, so the common mode does not turn mismatch into edge shift. It does shift the duty of every buffer alike, because cml_p alone carries it to the first inverter. The path is the capacitance of the pair's common source, tail steering switch and tail device, whose 4 GHz current flows through both loads.

## Fix

| Change | Reason |
|---|---|
| M1n 0.6 to 6 um, M1p 1.8 to 10.8 um | Threshold sigma of the edge-timing devices 35 to 5.4 mV and 11 to 4.6 mV. The nmos grew most because the kit's short narrow nmos matches worst |
| Cc 8 to 14 um square (133 to 400 fF) | Keeps the gate swing with the larger first inverter |
| Tail 200 to 600 uA, loads 3.35 to 1.68 kOhm (w = 1.41) | Keeps cml_p fast against the larger coupling capacitor and raises its swing to about 1.0 V a side. A slow cml_p turns the pair's offset back into edge delay |
| M2n 1.2 to 4.8 um, M2p 4.5 to 11.2 um, M3 3.5/10.5 to 7/21 um | Taper after the wider first inverter; M2p is set for 50% duty with the strong M1n |
| Mbp and Mmp at l = 2, tail at l = 1 (w = 30), steering switches 8 to 4 um | Mirror matching, and the least tail-node capacitance for the common mode |

The input pair is unchanged, so the divider pair keeps its load. A first cut with the tail at w = 60, l = 2 and 8 um switches met the same mismatch figures but moved the duty by -1.2% at 0.1 V of common mode, against -0.6% for the old buffer, and was not kept.

## Results

Mismatch figures come from `signoff sim signoff/nilquadclock.toml buffer --corner tt --samples 40` (the tool's fixed seeds) with the old and the new cell.

| Figure at tt | Before | After |
|---|---|---|
| Sigma of rising-edge delay, sel 0 | 8.96 ps | 0.75 ps |
| Sigma of falling-edge delay, sel 1 | 3.77 ps | 0.60 ps |
| Sigma of duty, sel 0 | 1.66% | 0.16% |
| Duty over 40 samples, sel 0 | 45.31 to 53.27% | 49.75 to 50.39% |
| Root sum of squares of the offset sweep, rise and duty | 7.87 ps, 1.41% | 0.68 ps, 0.17% |
| Largest contributor to the rise | M1n, 7.69 ps | M1n, 0.53 ps |
| Supply current | 1.23 mA | 1.85 mA |
| Input capacitance per tank node, two buffer inputs | 11.37 fF | 12.31 fF |

After the change the rise contributors are M1n (0.53 ps), M2p (0.24 ps), M3n (0.19 ps), M4p (0.18 ps), M1p (0.13 ps) and Mbn (0.13 ps). The pair's devices give 0.08 ps or less. The input capacitance is the fundamental of the current drawn from a tank node with 0.4 V at 2 GHz, so it includes the pair's Miller charge. It rises by 0.94 fF because the same gates now carry three times the current, which moves the dividers about 0.08% down.

With independent buffers, half the difference of the I/Ibar and Q/Qbar complement skews has the sigma of one buffer's delay, 0.75 ps or 0.54 degrees at 2 GHz (6.5 degrees before), against the architecture's 0.5 degrees. The duty sigma of 0.16% gives 0.48% at three sigma, within the 0.8% allowed for mismatch.

The same bench with 20 samples at ss and ff gives the following.

| Sigma, 20 samples | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| Rising-edge delay, sel 0 | 9.67 ps | 0.82 ps | 6.56 ps | 0.55 ps |
| Duty, sel 0 | 2.34% | 0.21% | 1.16% | 0.15% |

Without mismatch the bench gives these figures.

| Figure, nominal | tt | ss | ff |
|---|---|---|---|
| Duty, sel 0 and sel 1 | 50.07, 50.45% | 50.19, 50.62% | 50.02, 50.28% |
| Duty at 0.25 V peak input | 50.39% | 50.44% | 50.25% |
| Input crossing to output, sel 0 | 204 ps | 249 ps | 156 ps |
| Output rise and fall, 10 to 90% | 90 and 67 ps | 105 and 87 ps | 76 and 50 ps |
| Supply current | 1.85 mA | 1.74 mA | 1.92 mA |

At the four crossings with nqc_bias's current (crossings/nilquadclock_crossings.toml) the duty is 48.87 to 50.80%, and the buffer now gives edges at ss_cold (see nqc_output_buffer-cold-crossing.md).

With 0.1 V of 4 GHz common mode added to the testbench drive, the sel 0 duty at tt moves by -0.65 to +0.69% over four phases of the common mode (-0.62 to +0.58% before). The locked divider above lies within 10 degrees of the phase that gives the lowest duty of the four.

## Not run

The outputs bench was not run with the new buffer. At tt without mismatch it stops before the buffers matter, with the old cell as well. On the extracted divider pair the VCO at band 8 needs 1.879 V for 4.0 GHz, and with `--schematic` the I-to-Q spacing reads 31 degrees. The lock bench was not rerun, so its supply power does not yet include the 2.5 mA that the four buffers add (about 4.5 mW). No mismatch run was made with the divider's own waveform in place of the sine and its added common mode.

The offset sweep and common-mode runs are scratch runs under build/runs/ (about 30 CPU-minutes in all, one ngspice thread a run, at most three at once).
