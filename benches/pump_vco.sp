nilquadclock pump bench, vco open loop at one band and vctrl
* the pump bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param band=8
.param vc=0.9
.param stop=40n

.param b3={floor(band/8)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b0={band-2*floor(band/2)}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

Vb3 b3_src 0 {vdd*b3}
Vb2 b2_src 0 {vdd*b2}
Vb1 b1_src 0 {vdd*b1}
Vb0 b0_src 0 {vdd*b0}
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k

* vctrl held through 1 ohm, as in the lock bench
Vc vc_src 0 {vc}
Rc vc_src vctrl 1
XC2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26.5

* tank as in the ripple deck
Xvco vdd 0 en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g
* wire estimate
Cw_tank_p tank_p 0 8f
Cw_tank_n tank_n 0 8f
* divider injection inputs, about 85 fF each as the drawn pair's in oscillation at 4 GHz
XLI tank_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
XLQ tank_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19

.ic v(tank_p)=0.8 v(tank_n)=0.6
.options method=trap
* the ripple deck needs 2.5 ps for the 8 GHz ripple, and trap integration slows the tank by
* (w h)^2 / 12, so this run keeps the same step to find the frequency that deck will see
.tran 1p {stop} 0 2.5p

.control
run
rusage tranpoints
set wr_singlescale
wrdata pump_vco.dat v(tank_p) v(tank_n)
.endc
.end
