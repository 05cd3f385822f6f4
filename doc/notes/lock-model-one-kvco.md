# Lock bench: the model missed the pull-in after the open-loop runs were removed

The lock bench now takes its band, lock point and Kvco from the model bench's measurement (benches/model_vco.sp, the VCO with the extracted pair and the buffers on its tank) instead of two open-loop runs of the whole top. The whole top runs 1.08 MHz above 4.0 GHz at that lock point (0.9089 V at tt), read from the pre-run's steady feedback train, so the transistor loop pulls vctrl down to 0.890 V within the run and ends at a mean of 11.94 ps, still moving 0.40 ps a cycle. The loop model, whose VCO ran at exactly 4.0 GHz at the same vctrl, had no pull-in, and lock_model read 37.08% (build/runs/lock1_tt).

The model's VCO now runs at the pre-run's frequency at the preset vctrl (vco_f_band8 moved by the measured offset, 32 over the train's period less 4.0 GHz), with the same Kvco. A rerun of the model alone on the saved errors of build/runs/lock1_tt gave 9.55%, and the bench gives 9.55% (build/runs/lock2_tt). Every lock row is still met. The run no longer starts in lock, as the earlier one at the open-loop lock point did (doc/notes/lock-preset-frequency-error.md), and the lock point could be moved by the offset over Kvco at the cost of a second pre-run (about 180 CPU-s).
