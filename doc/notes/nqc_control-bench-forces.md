# nqc_control: forces in the logic bench under Icarus

The bench injects a random capture into the first stage of each synchroniser that crosses between clk and fb4, and places the quadrature null by forcing the I-to-Q spacing that the detector model sees. Icarus 13 rejected a force on a bit select, so the two acknowledge synchronisers, first one two-bit nqc_sync, are now two one-bit instances. Icarus also evaluates the right-hand side of a procedural force once, so a force written as an expression of the model's spacing kept its first value. The bench now renews the force from an always block on every change of the spacing, the skew or iq_swap.
