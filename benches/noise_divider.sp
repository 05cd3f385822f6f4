nilquadclock noise bench, divider noise currents into its tank nodes
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param band=8
.param fine=32
* the vco tank's mean level, from the kick run
.param vtank=1.0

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

Vb3 band3 0 {vdd*b3}
Vb2 band2 0 {vdd*b2}
Vb1 band1 0 {vdd*b1}
Vb0 band0 0 {vdd*b0}
Vf5 fine5 0 {vdd*f5}
Vf4 fine4 0 {vdd*f4}
Vf3 fine3 0 {vdd*f3}
Vf2 fine2 0 {vdd*f2}
Vf1 fine1 0 {vdd*f1}
Vf0 fine0 0 {vdd*f0}
Vtank_p tank_p 0 {vtank}
Vtank_n tank_n 0 {vtank}

Xdividers vdd 0 en ib_div tank_p tank_n band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0
+ band3 band2 band1 band0 fine5 fine4 fine3 fine2 fine1 fine0 i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g

* outputs forced at vdd, the coils' centre tap, so each node's noise is its short-circuit current
Vforce_p force_p 0 dc {vdd} ac 1
Vforce_n force_n 0 dc {vdd}
Vam_p force_p i_p 0
Vam_n force_n i_n 0
Hp sense_p 0 Vam_p 1
Hn sense_n 0 Vam_n 1
Vforce_qp q_p 0 {vdd}
Vforce_qn q_n 0 {vdd}

.control
set filetype=ascii
noise v(sense_p,sense_n) vforce_p dec 10 1k 10g 1
setplot noise1
write noise_divider.raw
.endc
.end
