charge pump into the loop filter
Vdd vdd 0 {vdd}

* bias: nmos mirror sinking 20 uA, as nqc_bias gives
.param ibias=20u
Iref vdd bref {ibias}
XMB1 bref bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ib bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controls
Ven en_src 0 {vdd}
Ren en_src en 50
Vhold hold_src 0 0
Rhold hold_src hold 50

* pfd outputs, 30 ps edges through 50 ohm
Vup up_src 0 0
Rup up_src up 50
Vupb upb_src 0 {vdd}
Rupb upb_src up_b 50
Vdn dn_src 0 0
Rdn dn_src dn 50
Vdnb dnb_src 0 {vdd}
Rdnb dnb_src dn_b 50

* vctrl forced for the dc rows, released for the transients
Vforce force 0 0.9
Rforce force sense 1
Vsense sense vctrl 0

Xpump vdd 0 ib en hold up up_b dn dn_b vctrl nqc_charge_pump
Xfilter vctrl 0 nqc_loop_filter
Cwire vctrl 0 50f

* second filter for the resistance measurement
Vac acin 0 dc 0 ac 1
Xfilter_r acin 0 nqc_loop_filter

.ic v(vctrl)=0.9 v(xfilter.nz)=0.9
.options method=trap

.control
op
let supply = v(vdd)
set vhi = "$&supply"

* filter resistance from the real part of the input admittance
ac lin 1 50e6 50e6
let r_filter = 1/real(-i(vac))
let r_filter_kohm = r_filter/1e3
set rfilter = "$&r_filter"
echo "r_filter_kohm = $&r_filter_kohm"

* filter capacitance, for the charge of the phase-step run
ac lin 1 100e3 100e3
let c_filter = imag(-i(vac))/(2*pi*100e3)
set cfilter = "$&c_filter"

* up current at 0.4, 0.9 and 1.4 V
alter vup dc = $vhi
alter vupb dc = 0
dc vforce 0.4 1.4 0.5
let iup = -i(vsense)*1e6
let iup_0 = iup[0]
set iup0 = "$&iup_0"
let iup_1 = iup[1]
set iup1 = "$&iup_1"
let iup_2 = iup[2]
set iup2 = "$&iup_2"
alter vup dc = 0
alter vupb dc = $vhi

* down current
alter vdn dc = $vhi
alter vdnb dc = 0
dc vforce 0.4 1.4 0.5
let idn = i(vsense)*1e6
let idn_0 = idn[0]
set idn0 = "$&idn_0"
let idn_1 = idn[1]
set idn1 = "$&idn_1"
let idn_2 = idn[2]
set idn2 = "$&idn_2"
alter vdn dc = 0
alter vdnb dc = $vhi

let iup = vector(3)
let idn = vector(3)
let iup[0] = $iup0
let iup[1] = $iup1
let iup[2] = $iup2
let idn[0] = $idn0
let idn[1] = $idn1
let idn[2] = $idn2
echo "iup_0v4_ua = $iup0"
echo "iup_0v9_ua = $iup1"
echo "iup_1v4_ua = $iup2"
echo "idn_0v4_ua = $idn0"
echo "idn_0v9_ua = $idn1"
echo "idn_1v4_ua = $idn2"
let mismatch = 200*abs(iup - idn)/(iup + idn)
let mismatch_max_pct = vecmax(mismatch)
let icp_ua = (iup[1] + idn[1])/2
let icp_r_v = icp_ua*1e-6*$rfilter
echo "mismatch_max_pct = $&mismatch_max_pct"
echo "icp_ua = $&icp_ua"
echo "icp_r_v = $&icp_r_v"

* leakage into vctrl with en low and both pulses asserted
alter ven dc = 0
alter vup dc = $vhi
alter vupb dc = 0
alter vdn dc = $vhi
alter vdnb dc = 0
op
let ioff_ua = abs(i(vsense))*1e6
echo "ioff_ua = $&ioff_ua"
alter ven dc = $vhi
alter vup dc = 0
alter vupb dc = $vhi
alter vdn dc = 0
alter vdnb dc = $vhi

* supply current, idle state
op
let idd_ma = -i(vdd)*1e3
echo "idd_ma = $&idd_ma"

* one pulse pair of 200 ps at 5 ns, vctrl released
alter rforce resistance = 1e12
alter @vup[pulse] = [ 0 $vhi 5n 30p 30p 170p 1 ]
alter @vupb[pulse] = [ $vhi 0 5n 30p 30p 170p 1 ]
alter @vdn[pulse] = [ 0 $vhi 5n 30p 30p 170p 1 ]
alter @vdnb[pulse] = [ $vhi 0 5n 30p 30p 170p 1 ]
tran 5p 100n 0 5p
linearize v(vctrl) v(xpump.idle)
let settled = v(vctrl)[19000,20000]
let pair_step_uv = (mean(settled) - v(vctrl)[900])*1e6
let idle_offset_mv = (v(xpump.idle)[900] - v(vctrl)[900])*1e3
echo "pair_step_uv = $&pair_step_uv"
echo "idle_offset_mv = $&idle_offset_mv"

* phase step as the loop makes one: eight up pulses of 300 ps at 125 MHz, then eight down
* vctrl is read 80 ns after each run, when c2 has shared its charge with c1
alter @vup[pulse] = [ 0 $vhi 10n 30p 30p 270p 8n 8 ]
alter @vupb[pulse] = [ $vhi 0 10n 30p 30p 270p 8n 8 ]
alter @vdn[pulse] = [ 0 $vhi 170n 30p 30p 270p 8n 8 ]
alter @vdnb[pulse] = [ $vhi 0 170n 30p 30p 270p 8n 8 ]
tran 5p 400n 0 5p
linearize v(vctrl) v(xpump.idle)
let step_start = v(vctrl)[1800]
let step_top = mean(v(vctrl)[30000,32000])
let step_end = mean(v(vctrl)[76000,80000])
let step_up_mv = (step_top - step_start)*1e3
let net_charge_fc = (step_end - step_start)*$cfilter*1e15
let net_charge_pct = 100*(step_end - step_start)/(step_top - step_start)

* idle against vctrl 0.1 ns before each switch-over, where a difference is shared into vctrl
let idle_track_mv = 0
let pulse = 0
while pulse < 16
  let index = 1980 + 1600*pulse + 19200*floor(pulse/8)
  let gap = abs(v(xpump.idle)[index] - v(vctrl)[index])*1e3
  if gap > idle_track_mv
    let idle_track_mv = gap
  end
  let pulse = pulse + 1
end
let idle_peak_mv = vecmax(abs(v(xpump.idle)[2000,48000] - v(vctrl)[2000,48000]))*1e3
echo "step_up_mv = $&step_up_mv"
echo "net_charge_fc = $&net_charge_fc"
echo "net_charge_pct = $&net_charge_pct"
echo "idle_track_mv = $&idle_track_mv"
echo "idle_peak_mv = $&idle_peak_mv"

* pump down for 20 ns, hold from 0.2 to 3.2 us, then release
alter @vup[pulse] = [ 0 0 0 30p 30p 1n 1 ]
alter @vupb[pulse] = [ $vhi $vhi 0 30p 30p 1n 1 ]
alter @vdn[pulse] = [ 0 $vhi 10n 30p 30p 20n 1 ]
alter @vdnb[pulse] = [ $vhi 0 10n 30p 30p 20n 1 ]
alter @vhold[pulse] = [ 0 $vhi 200n 30p 30p 3u 10u ]
tran 1n 3.5u 0 1n
linearize v(vctrl)
let vctrl_start_v = v(vctrl)[190]
let vctrl_hold_v = v(vctrl)[3190]
let hold_release_mv = (v(vctrl)[3500] - v(vctrl)[3190])*1e3
echo "vctrl_start_v = $&vctrl_start_v"
echo "vctrl_hold_v = $&vctrl_hold_v"
echo "hold_release_mv = $&hold_release_mv"
.endc
.end
