* divider outputs stand-in for the sustained-lock decision with Q left out
Vip i_p 0 sin(1.8 0.4 2g)
Vin i_n 0 sin(1.8 0.4 2g 0 0 180)

.control
tran 5p 60n 0 5p
let tend = 60n
let half_i = 2e9
let half_q = 2e9
let limit = 1
let live_i = 1
let live_q = 1
.include ../../benches/divider_sustain.ctl
echo "held_i = $&held_i"
.endc
