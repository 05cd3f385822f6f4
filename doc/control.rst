Control logic
=============

nqc_control is the SystemVerilog calibration and lock logic. It is not built yet, and it is listed in ``signoff/pending``. This page gives the rules that it must follow, including those added by the design review. The loop's codes are loaded by DC levels in the transistor benches until it exists.

Clocks
------

The logic runs on clk, the reference divided by 4 (31.25 MHz). It counts both edges of fb4 in fb4's own domain and passes each count to clk through a handshake. A count window is W clk cycles (W = 64 by default, 31 MHz of VCO frequency per count). Every count times out after W + 16 clk cycles, reads 0 and sets no_fb.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Action
   * - reset
     - band 8, fine trims 32, iq_swap 0, wide 0, hold 1, pump off
   * - start
     - 16 cycles for bias and oscillators
   * - band
     - 4-bit binary search, 8 settling cycles and one count window per bit
   * - acquire
     - hold 0, pump on. Lock when the count error is within 2 in two windows and vctrl lies between vc_low and vc_high. A railed vctrl steps the band towards the window, clamped at 0 and 15. Two failed steps, or 3 x (W + 16) cycles without lock, give cal_fail.
   * - order
     - majority of 8 order samples, iq_swap set if Q leads I
   * - trim
     - 6-bit SAR on trim_i fine with chop 0, again with chop 1. The rounded mean of the two end codes is loaded. A final half-LSB move is made only where decisions taken in both chop states agree on its direction. Each bit waits 4 cycles, then takes 8 comparator decisions.
   * - locked
     - wide 1. lol on a count error of more than 2, or on vctrl leaving the wide window. A restart reloads every reset value before the band search, when auto_restart is set.

Rules from the review
---------------------

- A count error of up to 2 is accepted in acquire and locked, because fb4 and clk have a fixed phase in lock and an edge can fall on the count gate's transition.
- The acquire limit scales with W, so that a longer count window does not make every acquisition fail.
- A single decision in one chop state would bring the comparator offset back after chopping removed it, so the final move needs both chop states to agree.
- wide is set only in the locked state, so that acquire keeps the 0.5 and 1.3 V thresholds and drift after lock is not taken for a loss of lock.
- Every restart reloads iq_swap with the other reset values.

Flags
-----

trim_sat is set when a search ends at a code limit, cal_fail on a timeout or a failed acquire, no_fb when a count times out, and lol on loss of lock.

Bench cases
-----------

The logic bench closes its loops around the model and must hold these cases: a normal calibration; a start 0.9 of a band step above a band centre over several window phases, ending one band up with vctrl inside the window; a calibration with fb4 stuck low, which must reach cal_fail in the computed time with no unknown outputs; a 12 mV and a 1.3-step comparator offset, whose end code must lie within one LSB of the offset-free one; a restart with Q leading, twice, with divider Q's state kept and flipped; a sweep of the fb4 phase with random synchroniser capture; a lock near a window threshold followed by drift; and start-up at the smallest and largest permitted W.
