# PFD complementary output skew

The first output stage took up through a pass gate and one inverter and up_b through two inverters, with the first inverter of the up_b path at minimum size. At tt, up_b lagged up by about 20 ps on both edges, because the small inverter was slower than the pass gate. Widening that inverter and narrowing the pass gate then overshot to about 20 ps the other way, and the rising and falling skews differed by 7 ps. The pass gate's nmos and pmos were therefore sized separately (1.0 and 2.0 um), since the falling edge of up_dyn passes mainly through the nmos and the rising edge through the pmos. With the first up_b inverter at 2.8/1.2 um, the skew stays within 2 ps at tt and 6 ps at ss and ff.
