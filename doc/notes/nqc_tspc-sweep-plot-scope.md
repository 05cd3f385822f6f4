# Frequency sweep lost its vectors after each transient

The first fmax sweep in the tspc testbench reported errors from its second point on, and the ratio it tested was not the one just simulated. Every `tran` inside the loop opens a new plot, and vectors made with `let` before it (the period, the supply value) stay behind in the old plot. The deck's `.param vdd` is not a vector in `.control` either, so `$&vdd` failed from the start. The supply is now read once as `v(vdd)[0]`, and every value the loop needs after a transient is carried in a `set` variable instead of a vector.
