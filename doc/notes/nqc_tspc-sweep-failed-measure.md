# Failed measurement at the top of the fmax sweep

Once the input frequency passed the divider's limit, fb stopped toggling and `meas ... when v(fb)` found no crossing. signoff treats a failed measurement as a fault in every figure after it, so the whole tspc run was flagged although the failure was the expected end of the search. The sweep now counts fb rising edges from the samples over 64 input cycles and takes the ratio from the first and last of them. A stage that stops toggling then gives a wrong ratio and ends the sweep without a failed measurement.
