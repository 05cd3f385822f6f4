nilquadclock noise bench, impulse sensitivity of the vco from charge kicks at the lock point
* the model bench links header.spice and cells.spice into the run folder, writes kicks.spice and sets the .param values
.include header.spice
.include cells.spice
.include kicks.spice

.param band=8
.param fine=32
.param vlock=0.9
.param stop=40n

* code bits
.param b3={floor(band/8)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b0={band-2*floor(band/2)}
.param f5={floor(fine/32)}
.param f4={floor(fine/16)-2*floor(fine/32)}
.param f3={floor(fine/8)-2*floor(fine/16)}
.param f2={floor(fine/4)-2*floor(fine/8)}
.param f1={floor(fine/2)-2*floor(fine/4)}
.param f0={fine-2*floor(fine/2)}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

* band and trim levels through 1k
Vb3 b3_src 0 {vdd*b3}
Vb2 b2_src 0 {vdd*b2}
Vb1 b1_src 0 {vdd*b1}
Vb0 b0_src 0 {vdd*b0}
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k
Vf5 f5_src 0 {vdd*f5}
Vf4 f4_src 0 {vdd*f4}
Vf3 f3_src 0 {vdd*f3}
Vf2 f2_src 0 {vdd*f2}
Vf1 f1_src 0 {vdd*f1}
Vf0 f0_src 0 {vdd*f0}
Rf5 f5_src fine5 1k
Rf4 f4_src fine4 1k
Rf3 f3_src fine3 1k
Rf2 f2_src fine2 1k
Rf1 f1_src fine1 1k
Rf0 f0_src fine0 1k

* vctrl at the lock point through 1 ohm, with the filter's c2
Vc vc_src 0 {vlock}
Rc vc_src vctrl 1
XC2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26.5

Xvco vdd 0 en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g
* wire estimate
Cw_tank_p tank_p 0 8f
Cw_tank_n tank_n 0 8f

* divider pair on the tank, coarse trims on the band code
Xdividers vdd 0 en ib_div tank_p tank_n band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0
+ band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
* wire estimate
Cw_i_p i_p 0 5f
Cw_i_n i_n 0 5f
Cw_q_p q_p 0 5f
Cw_q_n q_n 0 5f

* output buffers as in nqc_top, into the sampler load and wire
Xbuffer_i vdd 0 ib_buf0 i_p i_n 0 ck_i nqc_output_buffer
Xbuffer_ib vdd 0 ib_buf1 i_n i_p 0 ck_ib nqc_output_buffer
Xbuffer_q vdd 0 ib_buf2 q_p q_n 0 ck_q nqc_output_buffer
Xbuffer_qb vdd 0 ib_buf3 q_n q_p 0 ck_qb nqc_output_buffer
Cload_i ck_i 0 160f
Cload_ib ck_ib 0 160f
Cload_q ck_q 0 160f
Cload_qb ck_qb 0 160f

.ic v(tank_p)=0.8 v(tank_n)=0.6 v(i_p)={vdd+0.1} v(i_n)={vdd-0.1} v(q_p)={vdd+0.1} v(q_n)={vdd-0.1}
* 200 steps a cycle of 4 ghz, so that the kicks' phase steps are not lost in the integration error
.options method=trap
.tran 1.25p {stop} 0 1.25p

.control
run
rusage tranpoints
set wr_singlescale
wrdata noise_vco_isf.dat v(tank_p) v(tank_n) v(i_p) v(i_n)
.endc
.end
