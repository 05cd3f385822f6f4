nilquadclock pump bench, net charge a comparison with fb from the feedback divider
* the pump bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param period=8n
.param vlock=0.9
.param first=1n
.param stop=38n

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k
Vwide wide_src 0 {vdd}
Rwide wide_src wide 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

* ck_i at 2 GHz, 35 ps edges through 50 ohm
Vck ck_src 0 pulse(0 {vdd} 0 35p 35p {period/32-35p} {period/16})
Rck ck_src ck_i 50

Xfeedback vdd 0 0 ck_i fb nqc_feedback_divider
* wire estimate
Cwfb fb 0 5f
Xprescaler_fb vdd 0 fb fb4 nqc_prescaler
Cfb4 fb4 0 20f

* reference, 50 ps edges through 50 ohm, first rising edge at mid-swing at first
Vref ref_src 0 pulse(0 {vdd} {first-25p} 50p 50p {period/2-50p} {period})
Rref ref_src ref 50
Xprescaler_ref vdd 0 ref clk nqc_prescaler
Cclk clk 0 20f

Xpfd vdd 0 ref fb up up_b dn dn_b nqc_pfd
Xpump vdd 0 ib_cp en hold up up_b dn dn_b pump_out nqc_charge_pump
* ammeter for the pump's charge
Vpump pump_out vctrl 0
Xfilter vctrl 0 nqc_loop_filter
Xwindow vdd 0 ib_win vctrl wide vc_low vc_high nqc_vctrl_window
* logic inputs
Cvc_low vc_low 0 5f
Cvc_high vc_high 0 5f

.ic v(xpfd.up_dyn)={vdd} v(xpfd.dn_dyn)={vdd} v(vctrl)={vlock} v(xfilter.nz)={vlock}
.options method=trap
.tran 1p {stop} 0 5p

.control
run
rusage tranpoints
set wr_singlescale
wrdata pump_charge.dat v(ref) v(fb) i(vpump)
.endc
.end
