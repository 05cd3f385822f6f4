# nqc_vco: ngspice control-language traps in the band sweep

The first version of the vco bench named a loop vector `end`, which ngspice reads as the keyword that closes a block, and it took the extreme of a vector with `min()` and `max()`, which ngspice 45 does not have. Both fail only when the loop runs. The bench now uses `vecmin()` and `vecmax()`, takes the smaller of two scalars by comparison arithmetic, and creates every accumulated vector in the constants plot before the first analysis, so that `destroy all` after each run does not delete it.
