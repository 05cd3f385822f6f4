* divider outputs stand-in with Q left out
Vip i_p 0 sin(1.8 0.4 2g)
Vin i_n 0 sin(1.8 0.4 2g 0 0 180)

.control
tran 5p 90n 0 5p
let half = 2e9
let tlock = 90n
.include ../../benches/divider_lock.ctl
echo "locked = $&ok"
.endc
