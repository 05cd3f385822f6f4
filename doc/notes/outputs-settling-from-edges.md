# Outputs bench: the settling time constant from the edges alone

## Cause

In the CI run of the landing with Mo at 27 um, and again in build/runs/o5_tt (`signoff sim signoff/nilquadclock.toml outputs --corner tt`), tt sample 2 stopped on "the detector's reading does not fall as the code rises" (32: -50.09 mV, 38: -35.83 mV, 48: -167.81 mV). The bench reads each code for 6 ns and takes each record's settled value from one exponential whose time constant all records share: the two chop states' XOR readings and the four rising-edge spacings. The time constant minimised a sum of residuals weighted by the inverse of each record's own least residual. A reading gives only three or four chop periods in a 5.5 ns window, so it can fit some time constant almost exactly, and its weight then overruns the edge records, which give about eleven cycles each.

Replaying the segment measurement on the run's saved waveforms (build/runs/o5_tt/spec/outputs/tt_sample_2/codes.dat) showed it. After the step from code 48 back to 38, divider I's phase returned with a time constant of about 2 ns (the I-to-Q spacing from the tank nodes read 265.05, 266.93, 268.06 and 268.48 degrees at 38.2, 40.2, 42.2 and 44.2 ns). Chop state 1's reading fell 51.5, 44.3 and 37.4 mV over its three periods, close to a straight line. The shared fit took 10.1 ns from that reading and extrapolated it to -97.6 mV, and the I-to-Q spacing to 91.2 degrees, above its 89.6 degrees at code 32. With the time constant taken from the four spacing records alone (2.2 ns), the readings at code 38 are -47.8 and +12.9 mV and the I-to-Q spacing 87.7 degrees, between its values at codes 32 and 48, and the readings fall with the code.

## Fix

quadrature.settled_together takes `timing`, the records that choose the time constant, and the others take the one those give. The outputs bench passes the four spacing records. The XOR outputs are a function of the latched edges within a period (the averager is not in the reading), so the readings settle with the dividers' phase, which the edges record cycle by cycle. tests/test_outputs.py has a known answer in which a three-point reading alone would take a time constant over 3 ns and land more than 10 units off, and with the edges setting it lands within 2 units of its true final value, plus a check that records named in `timing` must exist and be distinct.
