vco tank swing with the divider pair as its load, at the band code's vctrl ends
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Ven en 0 {vdd}

* bias stand-ins: 20 uA sinks, as nqc_bias gives
Iib_vco ib_vco 0 20u
Iib_div ib_div 0 20u
Ibuf0 ib_buf0 0 20u
Ibuf1 ib_buf1 0 20u
Ibuf2 ib_buf2 0 20u
Ibuf3 ib_buf3 0 20u

* band and coarse trims share the code, set from the control section; fine trims at 32
Vb3 band3 0 0
Vb2 band2 0 0
Vb1 band1 0 0
Vb0 band0 0 0
Vfine5 fine5 0 {vdd}
Vfine0 fine0 0 0

* vctrl held through 1 ohm, as in the lock bench
Vc vc_src 0 0.4
Rc vc_src vctrl 1
XC2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26.5

Xvco vdd 0 en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g
* wire estimate
Cw_tank_p tank_p 0 8f
Cw_tank_n tank_n 0 8f

Xpair vdd 0 en ib_div tank_p tank_n band3 band2 band1 band0 fine5 fine0 fine0 fine0 fine0 fine0
+ band3 band2 band1 band0 fine5 fine0 fine0 fine0 fine0 fine0 i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
* wire estimate
Cw_i_p i_p 0 5f
Cw_i_n i_n 0 5f
Cw_q_p q_p 0 5f
Cw_q_n q_n 0 5f

Xbuffer_i vdd_buffer 0 ib_buf0 i_p i_n 0 ck_i nqc_output_buffer
Xbuffer_ib vdd_buffer 0 ib_buf1 i_n i_p 0 ck_ib nqc_output_buffer
Xbuffer_q vdd_buffer 0 ib_buf2 q_p q_n 0 ck_q nqc_output_buffer
Xbuffer_qb vdd_buffer 0 ib_buf3 q_n q_p 0 ck_qb nqc_output_buffer
* sampler load and wire
Cload_i ck_i 0 160f
Cload_ib ck_ib 0 160f
Cload_q ck_q 0 160f
Cload_qb ck_qb 0 160f

* the band code for 4.0 GHz as in divider.sp: 8 at tt, 7 at ss, 9 at ff
.param vco_band=-1
.csparam vco_band={vco_band}
Btemp tsense 0 V=temper

.ic v(tank_p)=0.8 v(tank_n)=0.6 v(i_p)={vdd+0.1} v(i_n)={vdd-0.1} v(q_p)={vdd+0.1} v(q_n)={vdd-0.1}
.options method=trap noopiter gminsteps=0

.control
save v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n) v(tsense)
setplot const
let celsius = -273
tran 1p 2p
let const.celsius = v(tsense)[0]
setplot const
let vhi = @vdd[dc]
let band = vco_band
if band < 0
  let tt = (abs(vhi - 1.8) lt 1e-3) * (abs(celsius - 27) lt 0.5)
  let ss = (abs(vhi - 1.71) lt 1e-3) * (abs(celsius - 105) lt 0.5)
  let ff = (abs(vhi - 1.89) lt 1e-3) * (abs(celsius + 40) lt 0.5)
  let band = 9*tt + 8*ss + 10*ff - 1
end
if band < 0
  echo "Error: divider drive: no band code for $&vhi V and $&celsius C; set vco_band"
  quit 1
end
foreach b 0 1 2 3
  let bit = floor(band/2^$b) - 2*floor(band/2^($b+1))
  let vb = bit*vhi
  alter vb$b dc = $&vb
end
let swing_low = 10
let swing_high = 0
let f_low = 0
let f_high = 0

* the wide window's ends, 30 ns each, measured over the last 10 ns
foreach vc 0.4 1.4
  alter vc dc = $vc
  tran 5p 30n 0 5p
  let pmax = -1e30
  let pmin = -1e30
  let nmax = -1e30
  let nmin = -1e30
  let t1 = -1
  let t2 = -1
  meas tran pmax max v(tank_p) from=20n to=30n > /dev/null
  meas tran pmin min v(tank_p) from=20n to=30n > /dev/null
  meas tran nmax max v(tank_n) from=20n to=30n > /dev/null
  meas tran nmin min v(tank_n) from=20n to=30n > /dev/null
  meas tran t1 when v(tank_p)=v(tank_n) rise=1 td=20n > /dev/null
  meas tran t2 when v(tank_p)=v(tank_n) rise=31 td=20n > /dev/null
  let found = 0
  let found = (pmin gt -1e30) * (pmax ge pmin) * (nmin gt -1e30) * (nmax ge nmin) * (t1 gt 0) * (t2 gt t1)
  if found = 0
    echo "Error: divider drive: no tank swing or frequency over 20 to 30 ns at vctrl $vc V"
    quit 1
  end
  let half_p = (pmax - pmin)/2
  let half_n = (nmax - nmin)/2
  let least = (half_p lt half_n)*half_p + (half_p ge half_n)*half_n
  let most = (half_p lt half_n)*half_n + (half_p ge half_n)*half_p
  let fghz = 30/(t2 - t1)/1e9
  echo "vctrl $vc V: tank at $&fghz GHz, half swing $&half_p and $&half_n V"
  let const.swing_low = (least lt const.swing_low)*least + (least ge const.swing_low)*const.swing_low
  let const.swing_high = (most gt const.swing_high)*most + (most le const.swing_high)*const.swing_high
  setplot const
end

echo "drive_band = $&band"
echo "tank_swing_low_v = $&swing_low"
echo "tank_swing_high_v = $&swing_high"
.endc
.end
