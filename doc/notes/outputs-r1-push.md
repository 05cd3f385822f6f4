# Outputs bench: the R1 case missed 51% duty

The R1 case of the outputs bench pushes a current into ck_i until its duty is 51%, and reads the detector's null beside the rising-edge errors, to show that the detector's null does not follow the duty of one output. In the CI run of the drawn pair the push gave 50.2 to 52.3% instead of 51%.

## Cause

The push was one step, sized from a tt run in which 2.51 mA moved the duty by 25.7 points (0.098 mA a point). Near 50% the duty moves less for a given current, about 1 point for 0.14 mA at tt (build/runs/new_tt, both samples), and the gain changes with corner and sample.

## Fix

The first push is sized at 0.14 mA a point, and each later push lies on the secant through the last two pushes and their duties, until the duty is within 0.1 point of 51% (at most four pushes). Each push is held for a whole chop cycle (6 ns), and the duty is measured over its last 5.5 ns, so that both chop states are read at the pushed duty. The bench prints every push with its duty, and fails after printing its figures where the last push is more than 0.2 point from 51%.
