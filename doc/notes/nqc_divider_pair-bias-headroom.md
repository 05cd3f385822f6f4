# Lower-gate bias starved the reference mirror

A diode-connected NMOS stacked on the tail diode was first used to bias the lower gates above the tail node. With its source near 0.85 V the body effect raised its gate-source voltage to about 0.95 V, the PMOS mirror output sat within 0.1 V of vdd and delivered only a fraction of its 40 uA, and the tails ran at half current. The stacked diode was replaced by a 12.5 kOhm res_high_po above the tail diode, which places the lower gates near 1.38 V, and the lower devices were changed to the low-threshold NMOS. The tail node now sits near 0.53 V and the lower devices keep about 0.38 V of drain-source voltage.
