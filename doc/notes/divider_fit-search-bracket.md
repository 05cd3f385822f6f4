# Divider fit: searches from the predicted end left brackets open

## Searches started at the prediction

With each side's search starting at the predicted end and growing or shrinking by 1.5 (three runs a side, build/runs/fit_tt1_partial), every run at 50 mV failed (1.08, 0.72 and 0.48% from the centre) and the range at 100 mV closed only on the third run (locked at 0.96%, not at 1.44%). The prediction is two to three times the measured range at every amplitude (doc/notes/divider_fit-prediction-wide.md), which is more than three runs at a factor of 1.5 can bracket.

The bench now searches the largest amplitude first with four runs a side, halving the detuning until a run locks and then halving the bracket. Each smaller amplitude starts at its own predicted end scaled by the ratio of measured to predicted end found on that side at the amplitude above it, with three runs a side at a factor of 1.5.

## Lock decisions at 50 mV came too early

In the run with that order and 40 ns at every amplitude (build/runs/fit_tt2), no run at 50 mV locked, down to 0.28% from the centre on both sides. The phase drift between the lock decision's windows was still falling in each of them (for example 0.023, 0.008 and 0.006 cycle, then 0.0001 cycle for divider Q at 4.0306 GHz), so the dividers were pulling in and the decision at 40 ns came before they settled. The pull-in slows as the range narrows.

Runs below 100 mV now last 40 ns times 100 mV over the amplitude (80 ns at 50 mV), and the decision stays at the end of the run. A side on which no run locks, or every run locks, is printed as an open bracket (open_brackets).

With 80 ns at 50 mV (build/runs/fit_tt4) both sides closed, locked at 3.9935 and 4.0406 GHz and not at 3.9871 and 4.0449 GHz, and the runs at 100 mV and above reached the same decisions as in build/runs/fit_tt2.
