# Divider Q starts slowly at 3.85 GHz at ss

At ss the divider bench gives 3.85 GHz coarse code 10, the code nearest half the input. With that code divider I locks within the first 50 ns, while divider Q is still growing from the 5 mV start kick at 90 ns, by about 50% in 8 ns. Its swing at the end of the run therefore depends on the numerical noise the run starts from. The Q swing over 82 to 90 ns was different in each of four runs of the same point with the same 90 ns run at a 10 ps step:

| Run | Folder (build/divider_cost) | Before this point | Q peak to peak | Decision |
|---|---|---|---|---|
| Old deck | base_ss | 3.88 GHz on code 9 | 0.400 V | locked |
| New deck | new_ss | 55 ns run of the same point at 20 ps | 0.019 V | not locked |
| Scratch | scratch/seq_base_order | 3.88 GHz on code 9 | 0.208 V | locked |
| Scratch | scratch/seq_new_order | 55 ns run of the same point at 20 ps | 0.111 V | locked |

Each transient starts from an operating point that Newton solves from the previous run's solution, so the first few microvolts differ from one run to the next. A divider that grows with a time constant near 20 ns carries that difference up to the decision windows.

The same slow start ends a longer sweep at ss (build/divider_cost/span_ss, `--at span_steps=10`). At 3.82 GHz on code 10, Q reaches 0.13 V by 55 ns while growing 63% in 8 ns, which passes. At 3.79 GHz on code 11 it reaches only 0.062 V by 90 ns, which fails, and on code 12 neither divider oscillates.

## Cause

The injection pulls divider Q towards its own lock point while its oscillation is still small. At the edge of code 10's range at ss the injection nearly cancels the core's net gain, so Q grows slowly from the kick (doc/notes/nqc_divider_pair-start-kick.md describes the same kick). The lock test passes a divider that is still growing, since its swing does not fall.

## Fix in the bench

No change was made to the lock test, and none was needed for the rows. The sweep retries a failed input with the next nearest code, and 3.85 GHz locks on code 9 at ss within 55 ns, so lock_low_ghz stays at 3.85 GHz. The decision on code 10 still depends on the run, so the bench can reach 3.85 GHz on either code. A larger kick on divider Q alone would make the bench's start independent of the noise, but it was not tried.
