nilquadclock pump bench, vctrl ripple with the vco on vctrl and fb from the feedback divider
* the pump bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param period=8n
.param vlock=0.9
.param band=8
.param first=1n
.param release=20n
.param stop=60n

.param b3={floor(band/8)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b0={band-2*floor(band/2)}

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

Vb3 b3_src 0 {vdd*b3}
Vb2 b2_src 0 {vdd*b2}
Vb1 b1_src 0 {vdd*b1}
Vb0 b0_src 0 {vdd*b0}
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k

Xvco vdd 0 en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g
* wire estimate
Cw_tank_p tank_p 0 8f
Cw_tank_n tank_n 0 8f
* divider injection inputs, about 85 fF each as the drawn pair's in oscillation at 4 GHz
XLI tank_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
XLQ tank_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19

* vctrl held at the lock point while the vco starts, so the charge that its varactor wells take
* as the swing grows does not leave a decaying step on vctrl. The hold is a conductance of 1 S
* that fades out over two ripple cycles in the middle of a reference period.
Vforce vctrl_force 0 {vlock}
Vforce_on force_on 0 pwl(0 1 {release} 1 {release+250p} 0)
Bforce vctrl_force vctrl I = v(vctrl_force, vctrl) * v(force_on)

.ic v(xpfd.up_dyn)={vdd} v(xpfd.dn_dyn)={vdd} v(vctrl)={vlock} v(xfilter.nz)={vlock} v(tank_p)=0.8 v(tank_n)=0.6
.options method=trap
* 50 steps a cycle of the 8 GHz ripple
.tran 1p {stop} 0 2.5p

.control
run
rusage tranpoints
set wr_singlescale
wrdata pump_ripple.dat v(ref) v(fb) v(vctrl) i(vpump) v(tank_p) v(tank_n)
.endc
.end
