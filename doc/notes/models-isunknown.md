# Unknown checks in the loop models

The first loop model checked its inputs and outputs with `assert (!$isunknown({...}))`. In Icarus 13, `$isunknown` of a concatenation read as unknown inside an `if` or `assert` condition although every bit was 0 or 1, while the same call on a single vector read correctly, so every check fired on every clock. The models now test a reduction XOR against `1'bx` (`^{en, hold} !== 1'bx`), which is unknown exactly when a bit is unknown and reads correctly in Icarus.
