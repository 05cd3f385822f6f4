# Output buffer sensitivity to input amplitude

With 1.9 kOhm loads the CML stage swung about 0.35 V a side, and the duty moved by 1.3% at the slow corner when the input fell from 0.4 V to 0.25 V peak. The smaller swing at the AC-coupled gate gives slower edges at the first inverter, which the later stages turn into a duty shift. The loads were lengthened to about 3.3 kOhm, so the swing is about 0.6 V a side, and the shift at ss fell to 0.6%. The last PMOS was narrowed from 25 to 24 um afterwards to bring the typical duty back near 50%.
