# Output buffer duty cycle and inverter taper

The first chain had three inverters with a P/N width ratio of 3 and a fanout near 5, and it gave 54% duty at out at the typical corner. The ratio of 3 puts each static trip point at mid-supply, but the edges at x1 and x2 took more than 100 ps, so a small difference between rise and fall delay became a large share of the 500 ps period. Widening one PMOS by 1 um moved the duty by more than 2%. The chain was rebuilt as four inverters with a fanout near 3, and the PMOS of the second and last stages was then set for equal rise and fall delay rather than for equal trip points. Because the second inverter has the same ratio family as the self-biased first one, its threshold tracks the bias at x1 over process and supply, and the duty now stays within 49.8 to 50.8% from ff to ss.
