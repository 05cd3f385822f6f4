* free-running divider I and Q stand-ins
.csparam stop={stop}

Vip i_p 0 sin({cm} {amp} {freq} 0 0 {phase})
Vin i_n 0 sin({cm} {amp} {freq} 0 0 {phase + 180})
Vqp q_p 0 sin({cm} {amp_q} {freq_q} 0 0 {phase + 90})
Vqn q_n 0 sin({cm} {amp_q} {freq_q} 0 0 {phase + 270})

.control
tran 10p $&stop 0 10p
.include ../../benches/divider_frequency.ctl
echo "free_running = $&fr"
echo "free_running_q = $&frq"
.endc
