# Noise budget: the VCO's tail carries nqc_bias's noise

The first full budget gave the VCO 0.886 ps (model bench at tt, build/runs/noise_model_tt) against its share of 0.4 ps. Its free-running estimate is -94.5 dBc/Hz at 1 MHz from 4.0 GHz, and the 1/f^3 region reaches beyond 10 MHz. The ISF's dc term is a third of its rms term (-0.101 against 0.321 rad/pC), so noise at the offset frequency itself is upconverted strongly. At one bias point of the cycle (build/runs/noise_try, same decks and the model bench's tt fit), about 70% of the noise current density at 1 MHz between the tank nodes comes from nqc_bias's devices (xmn1, xmp1 and xmp2, mostly channel thermal noise), because the 20 uA reference reaches the tail through a 1:300 mirror with nothing to filter it. The total of 0.987 ps still meets the 1.5 ps limit and the 1.2 ps stretch row, so no block was changed. An RC filter on the tail mirror's gate in nqc_vco, with its corner well below 10 kHz, is the likely fix. It was not tried.
