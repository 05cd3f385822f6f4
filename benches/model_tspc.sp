nilquadclock model bench, ck_i to fb delay of the feedback divider
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param period=500p
.param edge=35p
.param stop=20n

Vdd vdd 0 {vdd}

* 2 ghz ck_i, 35 ps edges through 50 ohm
Vck ck_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
Rck ck_src ck_i 50

* reset held low, as in lock
Xfeedback vdd 0 0 ck_i fb nqc_feedback_divider

* fb drives the pfd and the prescaler, ref held low
Vref ref 0 0
Xpfd vdd 0 ref fb up up_b dn dn_b nqc_pfd
Cup up 0 20f
Cupb up_b 0 20f
Cdn dn 0 20f
Cdnb dn_b 0 20f
* wire estimate
Cwfb fb 0 5f
Xprescaler vdd 0 fb fb4 nqc_prescaler
Clogic fb4 0 20f

.ic v(xpfd.up_dyn)={vdd} v(xpfd.dn_dyn)={vdd}
.options method=trap
.tran 5p {stop} 0 5p

.control
run
rusage tranpoints
set wr_singlescale
wrdata model_tspc.dat v(ck_i) v(xfeedback.q1) v(xfeedback.q2) v(xfeedback.q3) v(fb)
.endc
.end
