# nqc_control: unknown-output monitor read a false unknown

The logic bench first tested every output of nqc_control with `$isunknown` on one 50-bit concatenation, and every case failed its reset check at the first clock edge after reset, although each output was 0 or 1. In Icarus 13 `$isunknown` of a concatenation wider than 32 bits returns 1 whatever its bits are, while a 64-bit vector variable reads correctly. The monitor now tests the reduction XOR of the outputs against `1'bx`, and the reset test checks each bit on its own.
