# Loop bench: the pre-run missed the third feedback edge at ss

The pre-runs that place the reference were 19.5 ns long, sized from tt, where the transistor loop's first feedback edge comes at 2.0 ns and the third at 17.9 ns. At ss the first edge came at 4.17 ns, so the transistor pre-run ended before the third edge and the bench stopped with two edges found. The first edge's time depends on the oscillators' start-up and the feedback divider's initial state, not only on the delay of the divider. The pre-runs are now 24 ns long.
