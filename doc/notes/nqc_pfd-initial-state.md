# PFD initial state

While the flops are armed and ref and fb are low, up_dyn and dn_dyn are held only by their own charge. Without an initial condition, the operating point at tt leaves them at about 1.47 V, which is set by leakage and is not a defined logic level. Both outputs still read low at tt, but the state is not guaranteed at other corners or with other loads. A deck that contains the PFD must therefore set up_dyn and dn_dyn to vdd with .ic and start ref and fb low, so the arm nodes settle high in the operating point.
