# nqc_vco misses 3.90 GHz at ss with low R and C

At the crossing of slow devices with low R and C (1.71 V, 105 C), the vco bench's lowest frequency over every band and vctrl from 0.4 to 1.4 V is 3.965 GHz, against the specification's 3.90 GHz. Band 8 at 0.9 V runs at 4.178 GHz there, against 3.955 GHz at the locked ss corner (high R and C) and 4.044 GHz at the locked ff corner (low R and C, fast devices at -40 C and 1.89 V). The bank and the varactors' coupling capacitors are MIM, so every band moves up at the low capacitor corner, and the locked corners never pair that corner with slow devices at 105 C. The bias is not the cause, because the same crossing with ibias at 20 uA gives 3.983 GHz in place of 3.965 GHz at the 32.3 uA that nqc_bias gives there. Kvco at band 8 also rises to 96.4 MHz/V, just above the plan's 80 MHz/V + 20%.

The span has to move down. Scaling the measured ends, a shift of the whole span by about 2% would give about 3.89 GHz at this crossing and keep the highest frequency at or above 4.16 GHz at the locked corners and the other crossings, provided the band step stays at or below 40 MHz at ss. nqc_vco is not changed yet. The miss stands as the locked row vco_fmin at the corner ss_rc_low of crossings/nilquadclock_crossings.toml, and the Kvco budget as its row crossing_vco_kvco.
