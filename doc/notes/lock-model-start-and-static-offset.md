# Lock bench: the model parted from the transistor loop at the start and at the end

The lock bench compares the SystemVerilog loop model, started from the transistor run's state at the first edge pair, with the whole transistor loop at tt (lock_model, at most 20% of the initial error). Two faults kept the gap above that limit.

## The start

The first feedback edge of the transistor run comes about 74 ps late while the oscillators start. The bench placed its reference 70 ps ahead of the steady feedback edge train, so the pfd saw 143 ps at the first pair, the model started from that, and the gap was 117.5% in the CI run of the previous landing. The lock bench now places its first three reference edges 70 ps ahead of the pre-run's first three feedback edges and the rest at the reference period, as the loop bench does (loopdeck.reference_edges). The pfd then sees 69.5 ps at the first pair, and initial_error_ps is that pair's error.

## The static error

With the start mended the gap was 23.95% (`signoff sim signoff/nilquadclock.toml lock --corner tt`, folder build/lock_model/lock_tt). The transistor loop settled towards a positive error (feedback lagging), 5.5 ps at the 30th pair and still rising by 0.06 ps a pair at the 41st, while the model overshot to -11.1 ps and returned towards zero. The largest difference, 16.65 ps, fell at the 30th and 31st pairs.

The pfd and pump deliver net charge even with ref and fb aligned. In the model bench's pfd deck (nqc_pfd, nqc_charge_pump and nqc_loop_filter with aligned 50 ps edges through 50 ohm) the filter's charge, C1 v(nz) plus C2 v(vctrl), fell by 5.6 fC a comparison at 0.98 V over ten cycles, steady from the second on, and by 0.06 fC a cycle with no edges. The up and dn pulses differ by only 1 ps (202 and 203 ps), so nearly all of it is charge that the switches inject and share as they turn on and off, not a current mismatch. A loop that cancels it needs up current for 5.6 fC / 401 uA = 14 ps a comparison, so its static error is about +14 ps, and the transistor loop was still approaching it when the run ended.

The model now carries it. The model bench's pfd run lasts four comparisons and gives pump_offset_charge, the mean change of the filter's charge a comparison over the last three (the first holds the pump's own start), and the pump model adds that charge onto C2 as both pulses end. The model bench prints it with the static error it implies (static_error_ps). Run again from the same transistor run's state with -5.6 fC, the model's gap fell to 7.6% (a diagnostic rerun of the model alone, build/lock_model/diag). With the model bench's own figure at 0.9 V (-5.18 fC at tt) the same rerun gave 3.4%, and the whole lock bench in the CI run of this landing, with the divider pair's new load, gave 5.86% (initial error 69.6 ps, 8.6 ps mean over the last eight cycles).

Because the charge is a block measurement at the corner, and not fitted on the run that the model is compared with, the loop bench's model uses it too. There it brings the settling run's gap to 12.3% at tt and 9.0% at ff, but 29.2% at ss, where the settling run ends near +11 ps instead of the +16 ps that the charge gives, and 4.5% with the charge left out. The cause of that difference is not found. The PFD deck drives fb with an ideal edge, while the loop drives it from the TSPC divider, and that edge's skew at the PFD input is not measured.

## Step bench start

The step bench (benches/model_step.sv) also loaded the measured state only at the first edge pair, so before it the model's VCO ran at the pump's initial vdd/2, and the divider's locked phase, which follows the VCO frequency through Adler's relation, moved ck_i when the state was loaded. At ss, where the divider sits at 46% of its locking range, that put a 7 ps jump into the model's second pair. The state is now loaded at the start as well.

## Runs

| Run | Where | What | Figure |
|---|---|---|---|
| lock bench, tt, reference on the steady train | CI run of the previous landing | gap | 117.5% |
| lock bench, tt, reference on the pre-run's edges | build/lock_model/lock_tt | gap, initial error, offset | 23.95%, 69.54 ps, 5.91 ps |
| model alone from that state, charge -5.6 fC | build/lock_model/diag | gap | 7.6% |
| model alone, lock point 8 mV higher, no charge | build/lock_model/diag | gap | 12.5% |
| model alone, both | build/lock_model/diag | gap | 18.6% |
| pfd deck, aligned edges, 10 cycles at 0.98 V | build/lock_model/pfd_offset | charge a comparison | -5.6 fC |
| pfd deck, no edges | build/lock_model/pfd_offset | charge a cycle | -0.06 fC |
| lock bench, tt, with the charge and the step bench's start | CI run of this landing | gap, initial error, offset | 5.86%, 69.6 ps, 8.6 ps |

The transistor loop's nz ended 8 mV above the lock point that the bench's two open-loop runs give, so a model VCO centred there was also tried. It closed part of the gap alone and widened it with the charge, so the lock point was left as measured.
