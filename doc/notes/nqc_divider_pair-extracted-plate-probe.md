# Divider bench: the plate loss read the bank's capacitance from the pair's own devices

The divider bench's plate rows take the power into each off plate as the MIM's current times the plate voltage, and read each MIM's capacitance from the device in the pair (@c.xpair.xi.xc9p.c1[capacitance]). On the extracted pair every run at tt, ss and ff stopped with "no such device or model name c.xpair.xi.xc9p.c1" (build/runs/pair_divider_tt, first try), because Magic's netlist renumbers the devices. Nets keep their names, so the plate levels themselves were read.

## Fix

The deck places its own copies of the four bank MIMs (XCref9 to XCref6, both plates on ground) at nqc_ilfd's sizes, and divider_plates.ctl reads their capacitance at the run's corner. The known-answer tests of the plate loss give the reference copies the stand-in's values, and a zero capacitance still fails.
