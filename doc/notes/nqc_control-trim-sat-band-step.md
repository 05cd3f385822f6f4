# trim_sat after a band step onto an end band

When the band search ended one code from an end of the bank and acquire's band step then moved the band onto that end, the calibration finished with the band and both coarse trims at 15 (or 0) and trim_sat low. trim_sat was set only where the band search kept band 0 or 15 and where a SAR pass or the final trim code ended at 0 or 63. The acquire branch that steps the band on a railed reading clamped the step at 0 and 15 but set no flag, so a step onto an end band, or a step clamped there that ends in cal_fail, left trim_sat low. The logic bench's rail cases step one band from the middle of the bank, so none of them reached an end band.

Four cases were added to the logic bench. The tt set is moved so that the band search ends at band 14 or 1, with both dividers placed 60% of their locking range from half of 4.0 GHz at the end band so that they hold lock over every band the search visits. 4.0 GHz is then put 1.3 window half-widths beyond the searched band's centre, so acquire steps onto band 15 or 0. In the two clamped cases the VCO moves one band step again after that step, so the next railed reading is clamped and the third gives cal_fail.

With the logic unchanged (`signoff sim signoff/nilquadclock.toml logic --out build/runs/logic_end_before`, model) the bench gave 40 cases and 6 failures, all on trim_sat:

| Case | Outcome | trim_sat |
|---|---|---|
| rail_low_step_onto_band_15 | locked in band 15 at 0.754 V | 0 |
| rail_high_step_onto_band_0 | locked in band 0 at 1.060 V | 0 |
| rail_low_clamped_at_band_15 | cal_fail in band 15, vctrl 0.385 V | 0 |
| rail_high_clamped_at_band_0 | cal_fail in band 0, vctrl 1.428 V | 0 |

The step in acquire now sets trim_sat where it starts from band 1 or 0 on vc_high, or from band 14 or 15 on vc_low, so the flag is set whenever a step leaves the band at 0 or 15, a clamped step included. The same run after the change (build/runs/logic_end) gives 40 cases, 0 failures and the same three known misses, with trim_sat set in all four cases. The other 36 cases print the same checks, figures and known misses as before the change (build/runs/logic_base).

A first form of the fix computed the stepped band once and set the flag where that band was 0 or 15. It passed the same cases, but in the flow bench (`signoff sim signoff/nilquadclock.toml flow`) detailed routing started from 682 violations and needed seven passes to clear them, and the bench took 804 CPU-s (build/runs/flow_stepped), against the table's 10 minutes and 430 CPU-s for the logic before the change (build/runs/flow_base). The form kept routes in 499 CPU-s, with 0.596 ns of setup slack and 0.120 ns of hold slack (build/runs/flow_end).
