nilquadclock noise bench, charge pump output noise with both sources steered to vctrl
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param vlock=0.9

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vhold hold_src 0 0
Rhold hold_src hold 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

* up and dn both asserted through 50 ohm, as inside the pfd's reset pulse
Vup up_src 0 {vdd}
Rup up_src up 50
Vupb upb_src 0 0
Rupb upb_src up_b 50
Vdn dn_src 0 {vdd}
Rdn dn_src dn 50
Vdnb dnb_src 0 0
Rdnb dnb_src dn_b 50

Xpump vdd 0 ib_cp en hold up up_b dn dn_b vctrl nqc_charge_pump

* vctrl forced at the lock point; the filter is left out, since its resistor is a source of its own
Vforce force 0 dc {vlock} ac 1
Vam force vctrl 0
Hpump sense 0 Vam 1

.control
set filetype=ascii
noise v(sense) vforce dec 10 1k 10g 1
setplot noise1
write noise_pump.raw
.endc
.end
