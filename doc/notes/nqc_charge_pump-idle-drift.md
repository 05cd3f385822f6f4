# Idle node drifted from vctrl and the loop rang

After a 70 ps start the loop rang at about 6 MHz, halving each period, with the behavioural oscillator as well as on transistors, and from a lagging reference the whole transistor loop did not settle. The linear loop has real closed-loop poles, so the ring came from the pump. Its up/down matching amplifier set vbn with a unity-gain frequency of several MHz and the replica node's 3.6 pF as its dominant pole. Whenever vctrl moved, the amplifier moved vbn to drag the replica node after it, and the main down current then differed from the up current by 8 times the replica's charging current for tens of nanoseconds. That difference flowed into the idle node, which the replica buffer (about 20 uA a pair) could not hold, so idle drifted up to 120 mV from vctrl in the loop and to the rails in the phase-step run of the pump bench. The drain capacitance at pu and nd shared that drift into vctrl at every switch-over, a lagging path that the linear loop does not have.

The matching amplifier now drives an integrator (vtrim, 5.5 pF to vdd) whose output steers a degenerated trim source of about 5 uA into the vbn diode, so the matching loop is a slow trim with its unity gain between 9 and 126 kHz over the corners and the vctrl range, against the loop's 2 MHz. A 50 kOhm resistor from the replica node to vctrl sets the trim loop's gain, and the amplifier's mirrors at l = 8 keep its offset, which appears as a leak of offset / 50 kOhm into vctrl, under 1 mV. The replica buffer is a symmetric OTA with both input pairs and 4x output mirrors, 80 uA each way at mid-range, on 3.7 pF. The replica node returns to vctrl rather than to idle, because idle rails whenever one branch is steered alone for longer than the buffer can hold, as in the bench's DC rows, and a trim referred to idle then walked off.

The charge_pump bench's phase-step run (eight lone up pulses of 300 ps at 125 MHz, then eight down) shows the change on the schematic. At tt, idle stood up to 519 mV from vctrl just before a switch-over and the run left 389 fC (24% of the step) in the filter. It now stays within 26 mV, and the net charge is 6.7 fC (0.7%), near the figure with idle held ideally at vctrl. With the behavioural oscillator at tt (loop_behavioural) the error decays from 70 ps without ringing, to 0.83 ps peak to peak over the last eight cycles. From a reference lagging by 70 ps it settles too, with one overshoot to +17 ps that is still decaying at the 41st cycle (0.86 ps peak to peak, 16.5 ps mean over the last eight). The whole transistor loop at tt (the lock bench's loop run, schematic) settles to 0.40 ps peak to peak over the last eight cycles (7.9 ps before), with a mean error of 6.9 ps.
