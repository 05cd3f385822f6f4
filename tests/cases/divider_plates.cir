* divider outputs and coarse-trim plates stand-in: I's plates at off_base + off_slope*k and Q's at
* on_base + on_slope*k (k = 0 to 7 in the order a9 b9 a8 b8 a7 b7 a6 b6), each carrying amp_plate of
* the 2 GHz swing at phase lead lead (rad) behind a mim of cap9 to cap6; XCref9 to XCref6 are the
* deck's reference copies of the four mims
.csparam stop={stop}
.csparam swap={swap}

.subckt mim c0 c1 c=100f
c1 c0 c1 {c}
.ends mim

.subckt plates out_p out_n base=1.8 slope=0
XC9p out_p a9 mim c={cap9}
XC9n out_n b9 mim c={cap9}
XC8p out_p a8 mim c={cap8}
XC8n out_n b8 mim c={cap8}
XC7p out_p a7 mim c={cap7}
XC7n out_n b7 mim c={cap7}
XC6p out_p a6 mim c={cap6}
XC6n out_n b6 mim c={cap6}
Ba9 a9 0 V = {base} + 0*{slope} + {amp_plate}*sin(2*pi*2g*time + {lead})
Bb9 b9 0 V = {base} + 1*{slope} - {amp_plate}*sin(2*pi*2g*time + {lead})
Ba8 a8 0 V = {base} + 2*{slope} + {amp_plate}*sin(2*pi*2g*time + {lead})
Bb8 b8 0 V = {base} + 3*{slope} - {amp_plate}*sin(2*pi*2g*time + {lead})
Ba7 a7 0 V = {base} + 4*{slope} + {amp_plate}*sin(2*pi*2g*time + {lead})
Bb7 b7 0 V = {base} + 5*{slope} - {amp_plate}*sin(2*pi*2g*time + {lead})
Ba6 a6 0 V = {base} + 6*{slope} + {amp_plate}*sin(2*pi*2g*time + {lead})
Bb6 b6 0 V = {base} + 7*{slope} - {amp_plate}*sin(2*pi*2g*time + {lead})
.ends plates

.subckt pair i_p i_n q_p q_n
Xi i_p i_n plates base={off_base} slope={off_slope}
Xq q_p q_n plates base={on_base} slope={on_slope}
.ends pair

Vip i_p 0 sin(1.8 {amp} 2g)
Vin i_n 0 sin(1.8 {amp} 2g 0 0 180)
Vqp q_p 0 sin(1.8 {amp} 2g 0 0 90)
Vqn q_n 0 sin(1.8 {amp} 2g 0 0 270)
Xpair i_p i_n q_p q_n pair
XCref9 0 0 mim c={cap9}
XCref8 0 0 mim c={cap8}
XCref7 0 0 mim c={cap7}
XCref6 0 0 mim c={cap6}

.control
tran 2p $&stop 0 2p
.include ../../benches/divider_frequency.ctl
if swap = 1
  let t0 = t1
  let t1 = t2
  let t2 = t0
end
.include ../../benches/divider_plates.ctl
echo "off_min = $&off_min"
echo "off_max = $&off_max"
echo "on_min = $&on_min"
echo "on_max = $&on_max"
echo "loss = $&loss"
.endc
