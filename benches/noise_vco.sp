nilquadclock noise bench, vco noise currents into its tank nodes at ten bias points of its cycle
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

.param band=8
.param vlock=0.9
* tank_p and tank_n at ten points of one cycle, from the kick run
.param p0=0.9
.param p1=0.9
.param p2=0.9
.param p3=0.9
.param p4=0.9
.param p5=0.9
.param p6=0.9
.param p7=0.9
.param p8=0.9
.param p9=0.9
.param n0=0.9
.param n1=0.9
.param n2=0.9
.param n3=0.9
.param n4=0.9
.param n5=0.9
.param n6=0.9
.param n7=0.9
.param n8=0.9
.param n9=0.9
.csparam p0={p0}
.csparam n0={n0}
.csparam p1={p1}
.csparam n1={n1}
.csparam p2={p2}
.csparam n2={n2}
.csparam p3={p3}
.csparam n3={n3}
.csparam p4={p4}
.csparam n4={n4}
.csparam p5={p5}
.csparam n5={n5}
.csparam p6={p6}
.csparam n6={n6}
.csparam p7={p7}
.csparam n7={n7}
.csparam p8={p8}
.csparam n8={n8}
.csparam p9={p9}
.csparam n9={n9}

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
Vc vctrl 0 {vlock}

Xvco vdd 0 en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g

* tank nodes forced, so each node's noise is the short-circuit current through its ammeter.
* The coil then carries a large dc current between the forced nodes, which is harmless to
* its resistor's noise. The h sources copy the currents to noiseless node voltages.
Vforce_p force_p 0 dc 0.9 ac 1
Vforce_n force_n 0 dc 0.9
Vam_p force_p tank_p 0
Vam_n force_n tank_n 0
Hp sense_p 0 Vam_p 1
Hn sense_n 0 Vam_n 1

.control
set filetype=ascii
compose levels_p values $&p0 $&p1 $&p2 $&p3 $&p4 $&p5 $&p6 $&p7 $&p8 $&p9
compose levels_n values $&n0 $&n1 $&n2 $&n3 $&n4 $&n5 $&n6 $&n7 $&n8 $&n9
let point = 0
let plot_index = 1
while point < 10
  let level_p = levels_p[point]
  let level_n = levels_n[point]
  alter vforce_p dc = level_p
  alter vforce_n dc = level_n
  noise v(sense_p) vforce_p dec 10 1k 10g 1
  setplot noise$&plot_index
  write noise_vco_p{$&point}.raw
  setplot const
  let plot_index = plot_index + 2
  noise v(sense_n) vforce_p dec 10 1k 10g 1
  setplot noise$&plot_index
  write noise_vco_n{$&point}.raw
  setplot const
  let plot_index = plot_index + 2
  noise v(sense_p,sense_n) vforce_p dec 10 1k 10g 1
  setplot noise$&plot_index
  write noise_vco_d{$&point}.raw
  setplot const
  let plot_index = plot_index + 2
  let point = point + 1
end
.endc
.end
