nilquadclock model bench, pump current and loop filter with the vco on vctrl
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param vlock=0.9
.param band=8

.param b3={floor(band/8)}
.param b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)}
.param b0={band-2*floor(band/2)}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

* pfd outputs as static levels through 50 ohm, idle
Vup up_src 0 0
Rup up_src up 50
Vupb upb_src 0 {vdd}
Rupb upb_src up_b 50
Vdn dn_src 0 0
Rdn dn_src dn 50
Vdnb dnb_src 0 {vdd}
Rdnb dnb_src dn_b 50

* vctrl held at the lock point, with the ac drive for the filter's admittance
Vforce vctrl 0 dc {vlock} ac 1

Xpump vdd 0 ib_cp en hold up up_b dn dn_b vctrl nqc_charge_pump
Xfilter vctrl 0 nqc_loop_filter
Xwindow vdd 0 ib_win vctrl wide vc_low vc_high nqc_vctrl_window
Vwide wide 0 0

* vco at the band it locks in
Vb3 band3 0 {vdd*b3}
Vb2 band2 0 {vdd*b2}
Vb1 band1 0 {vdd*b1}
Vb0 band0 0 {vdd*b0}
Xvco vdd 0 en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g

.options method=trap

.control
set wr_singlescale

* admittance at vctrl, two points a decade over the loop's band
ac dec 2 100k 10meg
let yre = real(-i(vforce))
let yim = imag(-i(vforce))
wrdata model_pump_ac.dat yre yim

* vctrl current idle, with up asserted and with dn asserted
op
let supply = v(vdd)
set vhi = "$&supply"
let current = i(vforce)
echo "current idle $&current"
alter vup dc = $vhi
alter vupb dc = 0
op
let current = i(vforce)
echo "current up $&current"
alter vup dc = 0
alter vupb dc = $vhi
alter vdn dc = $vhi
alter vdnb dc = 0
op
let current = i(vforce)
echo "current down $&current"
.endc
.end
