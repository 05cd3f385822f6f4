* divider outputs stand-in for the sustained-lock decision, I and Q each at its own frequency,
* amplitude and decay time, judged at the end of a step (tend) against the expected frequencies
.csparam stop={stop}
.csparam tend={tend}
.csparam half_i={half_i}
.csparam half_q={half_q}
.csparam limit={swing_limit}
.csparam live_i={live_i}
.csparam live_q={live_q}

Bip i_p 0 V = {cm} + {amp_i}*exp(-time/{tau_i})*sin(2*pi*{freq_i}*time)
Bin i_n 0 V = {cm} - {amp_i}*exp(-time/{tau_i})*sin(2*pi*{freq_i}*time)
Bqp q_p 0 V = {cm} + {amp_q}*exp(-time/{tau_q})*sin(2*pi*{freq_q}*time + 1)
Bqn q_n 0 V = {cm} - {amp_q}*exp(-time/{tau_q})*sin(2*pi*{freq_q}*time + 1)

.control
tran 5p $&stop 0 5p
.include ../../benches/divider_sustain.ctl
let slip_i_late = slip_i[1]
let slip_q_late = slip_q[1]
echo "held_i = $&held_i"
echo "held_q = $&held_q"
echo "late_i = $&late_i"
echo "late_q = $&late_q"
echo "drop_i = $&drop_i"
echo "drop_q = $&drop_q"
echo "slip_i_late = $&slip_i_late"
echo "slip_q_late = $&slip_q_late"
.endc
