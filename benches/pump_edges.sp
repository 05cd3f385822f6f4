nilquadclock pump bench, feedback edges with the reference held low
* the pump bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param period=8n
.param stop=26n

Vdd vdd 0 {vdd}

* ck_i at 2 GHz, 35 ps edges through 50 ohm
Vck ck_src 0 pulse(0 {vdd} 0 35p 35p {period/32-35p} {period/16})
Rck ck_src ck_i 50

* fb loads as in nqc_top
Xfeedback vdd 0 0 ck_i fb nqc_feedback_divider
* wire estimate
Cwfb fb 0 5f
Xprescaler_fb vdd 0 fb fb4 nqc_prescaler
Cfb4 fb4 0 20f

Vref ref_src 0 0
Rref ref_src ref 50
Xprescaler_ref vdd 0 ref clk nqc_prescaler
Cclk clk 0 20f

Xpfd vdd 0 ref fb up up_b dn dn_b nqc_pfd
* pump switch gates
Cup up 0 20f
Cupb up_b 0 20f
Cdn dn 0 20f
Cdnb dn_b 0 20f

.ic v(xpfd.up_dyn)={vdd} v(xpfd.dn_dyn)={vdd}
.options method=trap
.tran 1p {stop} 0 5p

.control
run
rusage tranpoints
set wr_singlescale
wrdata pump_edges.dat v(fb)
.endc
.end
