nilquadclock model bench, vctrl window thresholds
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

* one ramp up and down with wide low, then the same with wide high
.param bottom=0.3
.param top=1.5
.param ramp=2u

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

Vramp vsrc 0 pwl(0 {bottom} {ramp} {top} {2*ramp} {bottom} {3*ramp} {top} {4*ramp} {bottom})
Rsrc vsrc vctrl 1k
Vwide wide_src 0 pwl(0 0 {2*ramp} 0 {2*ramp+1n} {vdd})
Rwide wide_src wide 1k

Xwindow vdd 0 ib_win vctrl wide vc_low vc_high nqc_vctrl_window
* logic inputs
Cload_low vc_low 0 5f
Cload_high vc_high 0 5f

.options method=trap
.tran 2n {4*ramp} 0 2n

.control
run
rusage tranpoints
set wr_singlescale
wrdata model_window.dat v(vctrl) v(vc_low) v(vc_high) v(wide)
.endc
.end
