# Logic bench ranges that missed the fitted corners

The logic bench's parameter ranges were written into the testbench, and nothing compared them with what the model bench fits. At ss the fits lay outside three of them: a locking range of 56 MHz against 70 to 140 MHz, an averager time constant of 28.3 ns against 5 to 25 ns, and a divider tracking of -1.3% against -1 to +3%. The ranges now live in one table, benches/logic/ranges.txt, which the logic bench reads and against which the model bench checks every fit, failing with the names of the parameters outside. They were widened to cover the tt, ss and ff fits of build/runs/model_final_tt, _ss and _ff with margin, and the pump current is given as its product with the filter resistor, since the pump holds that product within 5% and independent ends gave a loop twice as fast as any corner.
