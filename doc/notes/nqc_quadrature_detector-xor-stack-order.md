# Quadrature detector: XOR stack order offset

With plain complex-gate XORs the averaged difference at exactly 90 degrees was 78 mV, about 3 degrees of the 26 mV per degree gain. In I xor Q every falling output edge was switched by the transistor at the bottom of the NMOS stack, while in I xor Qbar every falling edge was switched by the top one, and the few picoseconds between the two went straight into the comparison. Each series pair in both gates is now split into two half-width pairs with the inputs in swapped order, in the PMOS network as well, so every output edge sees the same mix of positions whichever input moves. The residual at 90 degrees dropped to below 1 mV at tt.
