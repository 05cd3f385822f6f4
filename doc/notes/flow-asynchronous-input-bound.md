# Flow: asynchronous inputs left untimed by their bound

The first constraints bounded rst_n, qerr, order, vc_low and vc_high with set_max_delay from the ports and no input delay. OpenSTA propagates no arrival from a port that has no input delay, so the bound timed nothing: the floorplan's check_setup listed the five ports as missing an input delay and the four first flops of the input synchroniser as unconstrained endpoints, and no path from those ports appeared in the reports.

An input delay without a clock made the paths appear in the path delay group, with 3.5 ns of slack on the synchroniser's inputs at the slow corner, but check_setup still listed the four endpoints. A clocked input delay of zero against clk added clk's 4.45 ns source latency to the arrival, which set_max_delay -ignore_clock_latency does not remove at an input, and the bound failed by 0.95 ns. The constraints now give these ports an input delay of zero against ref, the virtual clock, which has no latency. The bound then starts at the port, check_setup is clean, and the false hold paths keep these ports out of the hold repair (scratch sessions on the routed database of build/runs/flow).
