# nqc_charge_pump: up/down mismatch of 4% at ss with low R and C

At the crossing of slow devices with low R and C (1.71 V, 105 C), the charge_pump bench gives 3.99% of up/down mismatch over vctrl 0.4 to 1.4 V, against the plan's 2%. Icp is 430 uA there, a third above the 324 uA of the locked ss corner, because it is set by vdd over a res_high_po at its low corner. At vctrl = 1.4 V the up current falls to 375.5 uA and the down current to 390.7 uA, 12% and 9% below their values at 0.9 V. At ff and 105 C, with the same supply, low R and 424 uA, both fall by about 8% and the mismatch stays at 1.25%, so the slow devices' larger saturation voltage at 0.31 V of headroom makes the difference. The figure comes from the pump as it stood in spice/nqc_charge_pump.spice during its redesign, and it must be checked again on the final pump. The pump is not changed here.
