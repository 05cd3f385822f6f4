# Outputs bench: the I/Q order read too early at ff

With the band search, the first start of the main run was cut from 12 to 7.5 ns, and the I/Q order was read from the same 3.5 to 7.5 ns window as the VCO. In ff sample 2 (build/runs/outputs_ff before the fix) the run stopped on an I-to-Q spacing of 335.7 degrees, near neither 90 nor 270.

## Cause

After the start kick divider Q was still pulling in. Its rising edges moved about 12 degrees a cycle against divider I's, from 23 degrees at 3.4 ns to 303 degrees at 6.9 ns, so it had not yet settled at 270 degrees when the window closed. The VCO's frequency, which the band search needs, had settled by then.

## Fix

The band is still chosen from the 3.5 to 7.5 ns window. vctrl is then moved, and the order is read from 8.5 to 12.5 ns, where iq_swap is set if Q leads. The code 32 window is fitted from 21 ns on, so iq_swap has 8.5 ns to settle.
