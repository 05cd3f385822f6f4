current_design nqc_control

# clocks
set ref_period 8.0
set clk_period [expr {4 * $ref_period}]

# ref is not a port of nqc_control, so it is a virtual clock here, and clk (ref / 4 in nqc_prescaler)
# is created on ref's time base at four times its period, since opensta wants a source pin for a
# generated clock
create_clock -name ref -period $ref_period
create_clock -name clk -period $clk_period [get_ports clk]

# clk rises after ref's falling edge, so its latency from a rising edge of ref is the half period plus
# the prescaler's delay (prescaler bench, schematic into 20 fF: 4.45 ns at ss, 4.34 ns at tt, 4.28 ns at ff)
set_clock_latency -source -max 4.45 [get_clocks clk]
set_clock_latency -source -min 4.28 [get_clocks clk]

# fb4 is the vco over 128, at most 4.30 GHz / 128 (33.6 MHz) over every band
create_clock -name fb4 -period 29.0 [get_ports fb4]

# the flow sources this file again once the tree is built, and an estimate of the tree stands in before
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks {clk fb4}]
} else {
  set_clock_latency 0.6 [get_clocks {clk fb4}]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# release into nqc_release_retimer
# the retimer samples hold and fb_rst on the first rising edge of ref after the clk edge that launches
# them, so they are timed against that edge. The retimer bench shows it takes an input 0.4 ns ahead of
# its edge and ignores one 0.1 ns after it at every corner, so -max is 0.4 ns with 0.1 ns for the route
# across nqc_top and -min allows a hold time of 0.1 ns
set release_outputs [get_ports {hold fb_rst}]
set_output_delay -clock ref -max 0.5 $release_outputs
set_output_delay -clock ref -min -0.1 $release_outputs

# asynchronous inputs
# each reaches only the first flop of a synchroniser (rst_n the reset synchronisers), so these keep a
# bound on the route and no hold check; opensta times nothing from a port without an input delay, so
# one of zero against ref, which has no latency, gives the bound its start
set async_inputs [get_ports {rst_n qerr order vc_low vc_high}]
set_input_delay -clock ref 0.0 $async_inputs
set_max_delay -ignore_clock_latency 4.0 -from $async_inputs
set_false_path -hold -from $async_inputs

# fb4 crossings
# the count request and its acknowledges pass two-flop synchronisers, and the count is read at least
# two clk cycles after the acknowledges fall, so the crossings keep a bound of one clk period only
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks clk] -to [get_clocks fb4]
set_max_delay -ignore_clock_latency $clk_period -from [get_clocks fb4] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb4]
set_false_path -hold -from [get_clocks fb4] -to [get_clocks clk]

# register bus
# the host is taken to run on clk and to use half a cycle on its side of the bus, and its inputs may
# change right at the clk edge
set host_budget [expr {0.5 * $clk_period}]
set bus_inputs [get_ports {bus_en bus_write bus_addr[*] bus_wdata[*]}]
set_input_delay -clock clk -max $host_budget $bus_inputs
set_input_delay -clock clk -min 0.0 $bus_inputs
set_output_delay -clock clk -max $host_budget [get_ports {bus_rdata[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {bus_rdata[*]}]

# codes, enables and flags
# the analog blocks and the host take these as levels and the sequencer waits cycles after each change,
# so half a clk cycle across nqc_top is ample
set level_outputs [get_ports {en chop iq_swap wide band[*] trim_i[*] trim_q[*] trim_sat cal_fail no_fb lol locked}]
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] $level_outputs
set_output_delay -clock clk -min 0.0 $level_outputs
