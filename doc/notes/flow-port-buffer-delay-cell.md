# Flow: port buffers as delay cells on the release outputs

The first complete run of the stock flow (flow/run.sh into build/flow, since run again) met every constraint, but hold reached its port 7.23 ns after the ref edge at the slow corner, 0.27 ns inside the 7.5 ns that the retimer allows. The flow's buffer_ports had put a sky130_fd_sc_hd__clkdlybuf4s15_1 on each of the 18 inputs and 44 outputs, the cell that the resizer chose with no buffer cell named, and on hold it took 0.55 ns at ss_100C_1v60. The timing repair after the clock tree did not replace it, since the path met its constraint.

BUFFER_PORTS_ARGS in flow/config.mk now names sky130_fd_sc_hd__buf_4, which drives hold's port in 0.25 ns, and the release slack rose to 0.59 ns at the slow corner (`signoff sim signoff/nilquadclock.toml flow --out build/runs/flow`). A setup margin of 1 ns for the repair was also tried. It resized two cells, hold's port buffer to buf_6 among them, left hold's dfstp_1 as it was and gained 6 ps, so it was left out.

What remains of the 8 ns reference period at the slow corner is the prescaler's 4.45 ns, 1.07 ns from the clk pin through the tree, and 1.13 ns of clock-to-Q in hold's dfstp_1 at 1.60 V and 100 C.
