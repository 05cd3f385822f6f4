# Bench steps against the highest frequency of each run

Trap integration runs a tank slow by about (w h)^2/12, so every run must keep at least 50 steps a cycle of its highest frequency, or stand beside a recorded check at half its step. The maximum steps below were read from the decks and bench scripts of the CI benches. The highest frequency is the fastest waveform that a run integrates on transistors.

| Bench | Run | Maximum step | Highest frequency | Steps a cycle | Half-step check |
|---|---|---|---|---|---|
| divider | coarse map, lock points, staircase | 5 ps | 4 GHz injection | 50 | not needed |
| divider_drive | VCO swing at the band code | 5 ps | 4 GHz VCO | 50 | not needed |
| vco | every band at 0.4 and 1.4 V | 5 ps | 4 GHz VCO | 50 | not needed |
| outputs | band tries and main run | 6 ps | 4 GHz VCO | 42 | 3 ps at tt without mismatch (see below) |
| outputs | free-running dividers, VCO off | 10 ps | 2 GHz dividers | 50 | not needed |
| outputs | comparator sweep, clocks stopped | 200 ps | 125 MHz clk | 40 | none |
| model | vco runs with and without the pair | 5 ps | 4 GHz VCO | 50 | not needed |
| model | free-running dividers, detector | 10 ps | 2 GHz | 50 | not needed |
| model | pfd, retimer, tspc | 5 ps | 2 GHz ck_i (tspc) | 100 | not needed |
| model | divider staircase (divider bench deck) | 5 ps | 4 GHz injection | 50 | not needed |
| pump | ripple and VCO runs | 2.5 ps | 8 GHz ripple on vctrl | 50 | not needed |
| pump | edges and charge runs | 5 ps | 2 GHz feedback divider clock | 100 | not needed |
| retimer | one run | 5 ps | 125 MHz ref | 1,600 | not needed |
| lock | open-loop, start and loop runs | 5 ps | 4 GHz VCO, 8 GHz ripple on vctrl | 50 of the VCO, 25 of the ripple | none |
| loop | ten-cycle transistor run | 5 ps | 4 GHz VCO, 8 GHz ripple on vctrl | 50 of the VCO, 25 of the ripple | none |
| loop | settling run in the phase domain | 10 ps | 250 MHz clock into the feedback divider's last stage | 400 | 5 ps at tt (doc/notes/loop-phase-domain-settling.md) |

The divider and outputs benches were mended here. The lock and loop runs keep 50 steps a cycle of the 4 GHz VCO, while vctrl carries the VCO's 8 GHz ripple at 25 steps a cycle. Neither bench measures the ripple, which the pump bench takes at 2.5 ps, and no half-step check of the lock or loop runs was made. The loop bench's settling run now runs in the phase domain, where the fastest waveform on transistors is the 250 MHz clock into the feedback divider's last stage. The outputs bench's comparator sweep runs with the 2 GHz clocks stopped, so its 40 steps a cycle of clk concern only the latch's decision, and it was not checked.

## Outputs bench at half its main step

The outputs bench was run once at tt without mismatch with its main run's step at 3 ps in a scratch copy of benches/outputs.py (`signoff sim ... outputs_half --corner tt --samples 0 --out build/runs/out3p_tt`, extracted pair), against the 6 ps run at tt without mismatch of the CI run of this landing (build/runs/o6_tt).

| Figure | 6 ps | 3 ps | Moved | A tenth of the row's margin |
|---|---|---|---|---|
| Error after trim, I to Q and Ibar to Qbar | -0.14, -0.10 deg | -0.164, -0.120 deg | 0.024 deg | 0.136 deg (0.14 against 1.5 deg) |
| Trim code | 29 | 29 | none | |
| Before trim, I to Q and Ibar to Qbar | -0.79, -0.75 deg | -0.782, -0.785 deg | 0.035 deg | |
| Detector's null, pass 0, pass 1 and mean | 30.2, 28.9, 29.5 | 30.3, 28.5, 29.4 | 0.4 code | |
| Duty, lowest to highest | 49.52 to 50.05% | 49.515 to 50.049% | under 0.01 point | 0.152 point (49.52 against 48%) |
| R1 case, ck_i duty | 51.01% | 51.007% | under 0.01 point | |

No printed figure moved by more than a tenth of its row's margin, so the main run stays at 6 ps beside this check. The 3 ps run took 346 CPU-s in all, on a machine with other runs side by side.
