# Loop bench: the settling run moved to the phase domain

The settling run simulated the buffers and the whole transistor feedback divider at 2 GHz behind a behavioural VCO and divider pair, so its step followed 2 GHz edges. It lasted 64 reference cycles, and at ff the error was still falling 0.39 ps a cycle at the end, where about 96 cycles were needed (doc/notes/loop-settling-drift.md). A longer run at 2 GHz cost about half again of the settling run's CPU.

The settling run now uses nqc_top_phase, which the bench writes from nqc_top and nqc_feedback_divider (scripts/nqc/loopdeck.py, phase_domain_top). The VCO, the divider pair, the buffers, the dummies, the detector and the first three stages of the feedback divider are replaced by model/nqc_feedback_clock_bhv.spice. It integrates the VCO's phase from vctrl and the band code with the corner's fitted f0, Kvco, v0 and band step, and gives the 250 MHz clock that drives q3 of the feedback divider's last stage through 1 kohm with edges of about 90 ps. The last stage, its reset devices and the output gate are taken from the divider's own netlist, so the fb edge that sets the settled offset is the circuit's. Every other block is on transistors.

The run lasts 128 reference cycles at a 10 ps maximum step, 400 steps a cycle of the 250 MHz clock. At tt it took 153 CPU-s for 1,017.7 ns and 103,315 time points (build/runs/loop1_tt), and it ends drifting -0.114 ps a cycle. The behavioural clock puts no load and no ripple on vctrl. The VCO's varactor input and its 8 GHz ripple are therefore not in the settling run, as they were not in the earlier behavioural run.

## Check at half the step

The tt settling deck of build/runs/loop1_tt was run again at a 5 ps maximum step (build/runs/halfstep_tt, 205,084 time points). It gives 60.74 ps initial error, 0.540 ps peak to peak, 5.86 ps mean and -0.092 ps a cycle over the last 8 cycles, against 60.51, 0.694, 6.67 and -0.114 at 10 ps. Each moves by less than a tenth of its row's margin. The edge errors differ by up to 1.33 ps over the 128 cycles, about 2.2% of the initial error, which is more than a tenth of loop_model's 2.4-point margin at tt. The model was not run on the 5 ps errors.
