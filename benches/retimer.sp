release retimer, clock to output and the state from en

Vdd vdd 0 {vdd}
Vsense_retimer vdd vdd_retimer 0

* reference through 50 ohm with 50 ps edges. Rising edges at 2 to 42 ns, then
* held low for 44 ns as in the loop benches' pre-runs, then 90 to 138 ns
Vref ref_src 0 pwl(0 0 1.975n 0 2.025n {vdd} 5.975n {vdd} 6.025n 0
+ 9.975n 0 10.025n {vdd} 13.975n {vdd} 14.025n 0
+ 17.975n 0 18.025n {vdd} 21.975n {vdd} 22.025n 0
+ 25.975n 0 26.025n {vdd} 29.975n {vdd} 30.025n 0
+ 33.975n 0 34.025n {vdd} 37.975n {vdd} 38.025n 0
+ 41.975n 0 42.025n {vdd} 45.975n {vdd} 46.025n 0
+ 89.975n 0 90.025n {vdd} 93.975n {vdd} 94.025n 0
+ 97.975n 0 98.025n {vdd} 101.975n {vdd} 102.025n 0
+ 105.975n 0 106.025n {vdd} 109.975n {vdd} 110.025n 0
+ 113.975n 0 114.025n {vdd} 117.975n {vdd} 118.025n 0
+ 121.975n 0 122.025n {vdd} 125.975n {vdd} 126.025n 0
+ 129.975n 0 130.025n {vdd} 133.975n {vdd} 134.025n 0
+ 137.975n 0 138.025n {vdd} 141.975n {vdd} 142.025n 0)
Rref ref_src ref_in 50
Vsense_ref ref_in ref 0

* logic outputs through 1 kohm with 100 ps edges, each change 5 ns after a
* reference edge as the logic's clk registers give them
* en low to 15 ns, from 86 to 95 ns and from 107 to 119 ns, the second fall while ref is high
Ven en_src 0 pwl(0 0 14.95n 0 15.05n {vdd} 85.95n {vdd} 86.05n 0 94.95n 0 95.05n {vdd}
+ 106.95n {vdd} 107.05n 0 118.95n 0 119.05n {vdd})
Ren en_src en 1k
* hold_in: 0, then 1 at 23 ns, 0 at 31 ns, 1 at 119 ns, and 0 at 129.6 ns, 0.4 ns
* before the edge that must take it
Vhold hold_src 0 pwl(0 0 22.95n 0 23.05n {vdd} 30.95n {vdd} 31.05n 0
+ 118.95n 0 119.05n {vdd} 129.55n {vdd} 129.65n 0)
Rhold hold_src hold_in 1k
* fb_rst_in: 1, then 0 at 31 ns, 1 at 39 ns, 0 at 119 ns, and 1 at 130.1 ns, 0.1 ns
* after the edge that must not take it
Vfb_rst fb_rst_src 0 pwl(0 {vdd} 30.95n {vdd} 31.05n 0 38.95n 0 39.05n {vdd}
+ 118.95n {vdd} 119.05n 0 130.05n 0 130.15n {vdd})
Rfb_rst fb_rst_src fb_rst_in 1k

Xretimer vdd_retimer 0 en ref hold_in fb_rst_in hold fb_rst nqc_release_retimer
* wire estimate
Cwhold hold 0 5f
Cwfb_rst fb_rst 0 5f

* loads: the pump's hold input and the feedback divider's rst input
.param ibias=20u
Iref vdd bref {ibias}
XMB1 bref bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 ib bref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vup up 0 0
Vupb up_b 0 {vdd}
Vdn dn 0 0
Vdnb dn_b 0 {vdd}
Xpump vdd 0 ib en hold up up_b dn dn_b vctrl nqc_charge_pump
Xfilter vctrl 0 nqc_loop_filter
Vck ck_i 0 0
Xfeedback vdd 0 fb_rst ck_i fb nqc_feedback_divider
Cfb fb 0 10f

.options method=trap
.tran 1p 141n 0 5p

.control
run
rusage tranpoints
let vsup = v(vdd)[0]
let vhalf = vsup/2
set vth = "$&vhalf"
let vlow = 0.1*vsup
let vhigh = 0.9*vsup

* every measured vector is preset, so that a failed meas cannot leave a stale
* value, and meas output goes to /dev/null because its own name = value lines
* would be read as figures
let t_ref18 = 0
let t_ref26 = 0
let t_ref34 = 0
let t_ref42 = 0
let t_hold18 = 0
let t_fb18 = 0
let t_hold26 = 0
let t_hold34 = 0
let t_fb34 = 0
let t_fb42 = 0
meas tran t_ref18 when v(ref)=$vth rise=1 from=17n > /dev/null
meas tran t_ref26 when v(ref)=$vth rise=1 from=25n > /dev/null
meas tran t_ref34 when v(ref)=$vth rise=1 from=33n > /dev/null
meas tran t_ref42 when v(ref)=$vth rise=1 from=41n > /dev/null
meas tran t_hold18 when v(hold)=$vth fall=1 from=17n > /dev/null
meas tran t_fb18 when v(fb_rst)=$vth rise=1 from=17n > /dev/null
meas tran t_hold26 when v(hold)=$vth rise=1 from=25n > /dev/null
meas tran t_hold34 when v(hold)=$vth fall=1 from=33n > /dev/null
meas tran t_fb34 when v(fb_rst)=$vth fall=1 from=33n > /dev/null
meas tran t_fb42 when v(fb_rst)=$vth rise=1 from=41n > /dev/null

* each output must change within 2 ns of its own edge
let hold_fall = t_hold34 - t_ref34
let fb_rst_fall = t_fb34 - t_ref34
let hold_rise = t_hold26 - t_ref26
let rise18 = t_fb18 - t_ref18
let rise42 = t_fb42 - t_ref42
let fb_rst_rise = (rise18 gt rise42)*rise18 + (rise18 le rise42)*rise42
let found = (t_ref18 gt 17n) * (t_ref26 gt 25n) * (t_ref34 gt 33n) * (t_ref42 gt 41n)
let found = found * (hold_fall gt 0) * (hold_fall lt 2n) * (fb_rst_fall gt 0) * (fb_rst_fall lt 2n)
let found = found * (hold_rise gt 0) * (hold_rise lt 2n) * (t_fb18 gt t_ref18) * (t_fb18 lt t_ref18 + 2n)
let found = found * (t_fb42 gt t_ref42) * (t_fb42 lt t_ref42 + 2n)
if found = 0
  echo "Error: retimer: an output did not change within 2 ns of its reference edge"
  quit 1
end

* clock to output from ref at the cell's pin, the release first
let cq_hold_fall_ps = hold_fall/1p
let cq_fb_rst_fall_ps = fb_rst_fall/1p
let cq_hold_rise_ps = hold_rise/1p
let cq_fb_rst_rise_ps = fb_rst_rise/1p
let release_skew_ps = (fb_rst_fall - hold_fall)/1p
let worst = vector(4)
let worst[0] = hold_fall
let worst[1] = fb_rst_fall
let worst[2] = hold_rise
let worst[3] = fb_rst_rise
let clock_to_q_ns = vecmax(worst)/1n
echo "cq_hold_fall_ps = $&cq_hold_fall_ps"
echo "cq_fb_rst_fall_ps = $&cq_fb_rst_fall_ps"
echo "cq_hold_rise_ps = $&cq_hold_rise_ps"
echo "cq_fb_rst_rise_ps = $&cq_fb_rst_rise_ps"
echo "release_skew_ps = $&release_skew_ps"
echo "clock_to_q_ns = $&clock_to_q_ns"

* output edges at the loads, 20 to 80%
let lo = 0.2*vsup
let hi = 0.8*vsup
set lo_v = "$&lo"
set hi_v = "$&hi"
let t_a = 0
let t_b = 0
let t_c = 0
let t_d = 0
meas tran t_a when v(hold)=$hi_v fall=1 from=33n > /dev/null
meas tran t_b when v(hold)=$lo_v fall=1 from=33n > /dev/null
meas tran t_c when v(fb_rst)=$hi_v fall=1 from=33n > /dev/null
meas tran t_d when v(fb_rst)=$lo_v fall=1 from=33n > /dev/null
let hold_fall_edge_ps = (t_b - t_a)/1p
let fb_rst_fall_edge_ps = (t_d - t_c)/1p
echo "hold_fall_edge_ps = $&hold_fall_edge_ps"
echo "fb_rst_fall_edge_ps = $&fb_rst_fall_edge_ps"

* state from en: hold high and fb_rst low while en is low, whatever ref and
* the inputs do, and until the first reference edge after en rises
let hold_min = 0
let fb_rst_max = 1
meas tran hold_min min v(hold) from=1n to=17.9n > /dev/null
meas tran fb_rst_max max v(fb_rst) from=1n to=17.9n > /dev/null
let hold_min_late = 0
let fb_rst_max_late = 1
meas tran hold_min_late min v(hold) from=88n to=97.9n > /dev/null
meas tran fb_rst_max_late max v(fb_rst) from=88n to=97.9n > /dev/null
let hold_min_last = 0
let fb_rst_max_last = 1
meas tran hold_min_last min v(hold) from=109n to=115n > /dev/null
meas tran fb_rst_max_last max v(fb_rst) from=109n to=115n > /dev/null
let en_state = (hold_min gt vhigh) * (hold_min_late gt vhigh) * (hold_min_last gt vhigh)
let en_state = en_state * (fb_rst_max lt vlow) * (fb_rst_max_late lt vlow) * (fb_rst_max_last lt vlow)
echo "en_state_ok = $&en_state"

* en falling with ref low (86 ns) and with ref high (107 ns)
let t_en86 = 0
let t_en107 = 0
let t_hold86 = 0
let t_fb86 = 0
let t_hold107 = 0
let t_fb107 = 0
meas tran t_en86 when v(en)=$vth fall=1 from=85n > /dev/null
meas tran t_en107 when v(en)=$vth fall=1 from=106n > /dev/null
meas tran t_hold86 when v(hold)=$vth rise=1 from=85n > /dev/null
meas tran t_fb86 when v(fb_rst)=$vth fall=1 from=85n > /dev/null
meas tran t_hold107 when v(hold)=$vth rise=1 from=106n > /dev/null
meas tran t_fb107 when v(fb_rst)=$vth fall=1 from=106n > /dev/null
let en_delays = vector(4)
let en_delays[0] = t_hold86 - t_en86
let en_delays[1] = t_fb86 - t_en86
let en_delays[2] = t_hold107 - t_en107
let en_delays[3] = t_fb107 - t_en107
let en_low = vecmax(en_delays)
let en_ok = (vecmin(en_delays) gt 0) * (en_low lt 2n) * (t_en86 gt 85n) * (t_en107 gt 106n)
if en_ok = 0
  echo "Error: retimer: the state from en did not follow en's fall within 2 ns"
  quit 1
end
let en_to_state_ps = en_low/1p
echo "en_to_state_ps = $&en_to_state_ps"

* a static retimer holds its state through ref held low: hold low and fb_rst
* high from 47 to 85 ns
let hold_max_held = 1
let fb_rst_min_held = 0
meas tran hold_max_held max v(hold) from=47n to=85n > /dev/null
meas tran fb_rst_min_held min v(fb_rst) from=47n to=85n > /dev/null
let fb_rst_sag = vsup - fb_rst_min_held
let held_mv = ((hold_max_held gt fb_rst_sag)*hold_max_held + (hold_max_held le fb_rst_sag)*fb_rst_sag)/1m
echo "held_state_error_mv = $&held_mv"

* supply current of the retimer, clocked from 18 to 42 ns and held from 50 to 85 ns
let i_clocked = 0
let i_held = 0
meas tran i_clocked avg i(vsense_retimer) from=18n to=42n > /dev/null
meas tran i_held avg i(vsense_retimer) from=50n to=85n > /dev/null
let idd_clocked_ua = i_clocked/1u
let idd_held_ua = i_held/1u
echo "idd_clocked_ua = $&idd_clocked_ua"
echo "idd_held_ua = $&idd_held_ua"

* ref input capacitance from the charge of one rising edge
let q_ref = 0
meas tran q_ref integ i(vsense_ref) from=25.9n to=26.5n > /dev/null
let cin_ref_ff = q_ref/vsup/1f
echo "cin_ref_ff = $&cin_ref_ff"

* setup and hold that the logic's constraints allow the retimer: hold_in falls
* 0.4 ns before the 130 ns edge and hold must follow that edge, while fb_rst_in
* rises 0.1 ns after it and fb_rst must wait for the 138 ns edge
let t_ref130 = 0
let t_ref138 = 0
let t_hold_in130 = 0
let t_fb_rst_in130 = 0
let t_hold130 = 0
let t_fb130 = 0
let hold_before = 0
let fb_rst_before = 1
meas tran t_ref130 when v(ref)=$vth rise=1 from=129n > /dev/null
meas tran t_ref138 when v(ref)=$vth rise=1 from=137n > /dev/null
meas tran t_hold_in130 when v(hold_in)=$vth fall=1 from=129n > /dev/null
meas tran t_fb_rst_in130 when v(fb_rst_in)=$vth rise=1 from=129n > /dev/null
meas tran hold_before min v(hold) from=122.9n to=129.9n > /dev/null
meas tran fb_rst_before max v(fb_rst) from=122.9n to=137.9n > /dev/null
meas tran t_hold130 when v(hold)=$vth fall=1 from=129n > /dev/null
meas tran t_fb130 when v(fb_rst)=$vth rise=1 from=129n > /dev/null
let setup_ps = (t_ref130 - t_hold_in130)/1p
let hold_ps = (t_fb_rst_in130 - t_ref130)/1p
let setup_ok = (t_ref130 gt 129n) * (t_hold_in130 gt 129n) * (hold_before gt vhigh)
let setup_ok = setup_ok * (t_hold130 gt t_ref130) * (t_hold130 lt t_ref130 + 2n)
let hold_ok = (t_ref138 gt 137n) * (t_fb_rst_in130 gt 129n) * (fb_rst_before lt vlow)
let hold_ok = hold_ok * (t_fb130 gt t_ref138) * (t_fb130 lt t_ref138 + 2n)
echo "setup_tested_ps = $&setup_ps"
echo "hold_tested_ps = $&hold_ps"
echo "setup_ok = $&setup_ok"
echo "hold_ok = $&hold_ok"
.endc

.end
