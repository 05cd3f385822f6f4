# Offset cases compared with the offset-free code

The offset cases checked that the trim with a detector offset ended within one step of the same run's offset-free code, which itself can lie up to a step from the null. With the final half-LSB move taken in one chop state only (the slip of finding C4), offset_steps_minus and offset_12mv_minus still passed. Each offset case now checks that the loaded code lies within one step of the null and that the quadrature error at the pins lies within one step. tests/faults/final_move_one_chop_state.patch plants the slip in a copy, and tests/test_logic_bench.py expects the offset cases to catch it.

The same review found that doc/control.rst described the band decision as exact to half a count. The count's dependence on fb4's phase against its window spans a whole count, 31.25 MHz at W = 64, which is wider than the band step at every fitted corner, so the search can end one band away; the page now says so.
