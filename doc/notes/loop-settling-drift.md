# Loop and lock benches: the settling run ended before the loop settled

The loop bench's settling run lasted 32 reference cycles. At tt it ended with the error still rising by 0.29 ps a cycle (8-cycle fit, build/runs/before_loop_tt), while the peak-to-peak and mean over the last 8 cycles passed (2.05 ps and 14.86 ps). The loop's zero near 0.44 MHz leaves a tail of about 45 reference cycles after the overshoot, and the window rows do not see it.

## Drift and static error

Both benches now print the slope of a least-squares line through the last 8 edge errors, in ps a cycle (`settle_drift_ps` in the loop bench, `phase_drift_ps` in the lock bench). A positive slope means the feedback edge is falling further behind. They also print `model_static_error_ps`, the error at which the model's pump delivers no net charge a comparison:

e = ((Icp_dn - Icp_up) t_reset - Q_offset) / Icp

where Icp is Icp_up for a lagging feedback edge and Icp_dn for a leading one, t_reset is the PFD's reset pulse and Q_offset the pump's measured charge at aligned edges. At tt it gives +13.65 ps (icp_up 401.6 uA, icp_dn 403.0 uA, 197 ps, -5.20 fC).

## Length of the settling run

A scratch run of the settling deck for 90 cycles (build/runs/x_settle20, tt) shows the error peaking near +17 ps at the 34th cycle and then falling. Its 8-cycle drift was -0.30 ps a cycle at the 44th cycle, -0.14 at the 48th, -0.10 at the 60th and -0.04 at the 64th. That run used a 20 ps maximum step, which does not save time (95 points a ns against 104 at 10 ps, because the 2 GHz buffers already set the step), moved the first 32 errors by up to 3.3 ps against the 10 ps run, and added about 1 ps of noise after the 70th cycle. It was used only for the length. The settling run keeps its 10 ps step and now lasts 64 cycles. The drift near the overshoot's peak is small too (0.00 ps a cycle at the 36th cycle of the scratch run), so a shorter run can pass the drift figure without having settled.

| Run (folder) | Corner | Cycles | Drift | Wander | Offset | Static error, model |
|---|---|---|---|---|---|---|
| build/runs/before_loop_tt | tt | 32 | +0.288 ps | 2.05 ps | 14.86 ps | |
| build/runs/after_loop_tt | tt | 64 | -0.143 ps | 0.98 ps | 11.66 ps | +13.65 ps |
| build/runs/after_loop_ss | ss | 64 | -0.117 ps | 0.83 ps | 8.27 ps | +17.42 ps |
| build/runs/after_loop_ff | ff | 64 | -0.389 ps | 2.67 ps | 19.82 ps | +14.85 ps |

At ff 64 cycles are not enough. The error peaks near +24.7 ps at the 41st cycle and is still falling faster at the end (drift -0.09 ps a cycle at the 48th cycle, -0.32 at the 56th and -0.39 at the 64th), so the ff settling run misses the 0.2 ps a cycle that the run's length was chosen for. All from the settling run (behavioural oscillator and dividers, every other block on the schematic, the divider pair extracted). The settling run ends below the model's static error at tt and ss and is still falling there, while the model approaches its static error from above. The lock bench on transistors settles at +2.4 ps against the same +13.65 ps (build/runs/after_lock_tt2).

## The model's reference

The benches place the first three reference edges on a pre-run's feedback edges, which a starting oscillator spaces unevenly, and the rest at the reference period. The step bench (benches/model_step.sv) ran its reference at the period from the first pair. It now follows the run's own edges, written to a file (`ref_edges`).

The run's first feedback edge comes late while the oscillators start (16.2 ps in the lock bench at tt, 1.6 ps in the behavioural pre-run), and the reference's second edge sits that much closer to its first. The model's oscillators start without that shift, so with the run's edges as they are the model saw the shift as phase error at every pair from the second on, and the lock bench's gap rose from 5.3% to 24.15% (build/runs/after_lock_tt2). The benches therefore move every reference edge after the first later by the pre-run's start shift before the model sees it. A rerun of the model alone on that run's saved errors gives 5.32% with the shift, against 5.26% with the steady reference.

Reruns of the model alone on the loop bench's saved waveforms give the following gaps. The settling runs of these folders passed the edges without the shift.

| Folder | Steady reference | Run's edges | Run's edges with the start shift |
|---|---|---|---|
| build/runs/before_loop_tt | 17.31% | 16.70% | 17.13% |
| build/runs/after_loop_tt | 18.04% | 17.41% | 17.88% |
| build/runs/after_loop_ss | 30.66% | 30.30% | 30.44% |

The ff bench ran with the start shift (1.74 ps) and gives 10.47% (build/runs/after_loop_ff).

The 64-cycle run moves the tt gap from 17.1% to 17.9%, because the model's overshoot peaks near +26 ps at the 35th cycle against +15.7 ps in the settling run.

A scratch continuation of the ff settling deck to 120 cycles (build/runs/x_settle_ff, 10 ps step) gives a drift of -0.249 ps a cycle at the 72nd cycle, -0.199 at the 88th, -0.154 at the 96th and -0.047 at the 120th. The ff settling run therefore needs about 96 cycles. The bench still runs 64, and no bench run used a longer one.

The lock bench with the start shift (build/runs/after_lock_tt3) gives a gap of 5.31%, a drift of +0.033 ps a cycle, 0.223 ps peak to peak and 2.443 ps mean over the last 8 cycles, and 2,399 CPU-s for the whole bench.

The settling run now lasts 128 cycles in the phase domain, and ff ends drifting -0.011 ps a cycle (doc/notes/loop-phase-domain-settling.md).
