* free-running divider I stand-in
.csparam stop={stop}

Vip i_p 0 sin({cm} {amp} {freq} 0 0 {phase})
Vin i_n 0 sin({cm} {amp} {freq} 0 0 {phase + 180})

.control
tran 10p $&stop 0 10p
.include ../../benches/divider_frequency.ctl
echo "free_running = $&fr"
.endc
