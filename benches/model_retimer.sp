nilquadclock model bench, release delay of the retimer
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param period=8n
.param stop=16n

Vdd vdd 0 {vdd}

* ref through 50 ohm with 50 ps edges, rising at 2 and 10 ns
Vref ref_src 0 pulse(0 {vdd} 1.975n 50p 50p {period/2-50p} {period})
Rref ref_src ref 50

* hold_in and fb_rst_in high, both falling 5 ns after the first ref edge as the
* logic's clk registers release them, through 1 kohm with 100 ps edges
Ven en 0 {vdd}
Vrelease release_src 0 pwl(0 {vdd} 6.95n {vdd} 7.05n 0)
Rhold release_src hold_in 1k
Rfb_rst release_src fb_rst_in 1k

Xretimer vdd 0 en ref hold_in fb_rst_in hold fb_rst nqc_release_retimer
* wire estimate
Cwhold hold 0 5f
Cwfb_rst fb_rst 0 5f

* loads: the pump's hold input and the feedback divider's rst input
Iref vdd bref 20u
XMB1 bref bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ib bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vup up 0 0
Vupb up_b 0 {vdd}
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
Xpump vdd 0 ib en hold up up_b dn dn_b vctrl nqc_charge_pump
Xfilter vctrl 0 nqc_loop_filter
Vck ck_i 0 0
Xfeedback vdd 0 fb_rst ck_i fb nqc_feedback_divider
Cfb fb 0 10f

.options method=trap
.tran 1p {stop} 0 5p

.control
run
rusage tranpoints
set wr_singlescale
wrdata model_retimer.dat v(ref) v(hold) v(fb_rst)
.endc
.end
