# nqc_control: no reset without an edge on rst_n

The first lock-time bench declared `logic rst_n = 1'b0`. A declaration initialiser gives no event at time 0 in Icarus, so the asynchronous reset branch of every flop never ran, and the outputs stayed unknown until the first rising edge of clk. The loop model's input checks fired on each reference edge before that. The benches now declare rst_n without a value and drive it low from an initial block at time 0, which is a falling edge, and the reset test does the same before it looks at any output.
