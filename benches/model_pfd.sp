nilquadclock model bench, pfd reset pulse into the charge pump
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

* ref and fb rise together
.param period=8n
.param start=2n
.param edge=50p
.param vlock=0.9
.param cycles=3

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

Vref ref_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Rref ref_src ref 50
Vfb fb_src 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Rfb fb_src fb 50

Xpfd vdd 0 ref fb up up_b dn dn_b nqc_pfd
Xpump vdd 0 ib_cp en hold up up_b dn dn_b vctrl nqc_charge_pump
Xfilter vctrl 0 nqc_loop_filter

* the dynamic nodes float while ref and fb are low, so they start high
.ic v(xpfd.up_dyn)={vdd} v(xpfd.dn_dyn)={vdd} v(vctrl)={vlock} v(xfilter.nz)={vlock}
.options method=trap
.tran 1p {start+cycles*period} 0 5p

.control
run
rusage tranpoints
set wr_singlescale
wrdata model_pfd.dat v(up) v(dn) v(vctrl) v(xfilter.nz)
.endc
.end
