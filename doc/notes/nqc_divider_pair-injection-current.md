# Divider supply current rose under injection

The first cut biased the lower devices directly from a gate mirror and coupled the injection onto the same gates. With about 0.4 V peak at those gates the square-law devices rectified the 4 GHz drive, and the pair drew 5.1 mA with injection against 2.8 mA free-running. Lowering the gate bias to fit 6 mW under injection left too little current for the dividers to start on their own. The lower devices of each divider now share a tail transistor mirrored from ib, and the tail node is bypassed by about 1.9 pF of MIM so that the 4 GHz current still flows. The supply current is then set by the tail alone (2.95 mA for the pair, locked or free-running).
