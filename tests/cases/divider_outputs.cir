* divider outputs stand-in with I and Q as antiphase pairs, each with its own frequency, phase and amplitude
* the lock decision is taken over the 24 ns before decide
* a phase jump of jump cycles that ramps in over 1 ns from jump_at, and a swing that decays with tau
.csparam stop={stop}
.csparam fin={fin}
.csparam decide={decide}

Bip i_p 0 V = {cm} + {amp_i}*exp(-time/{tau_i})*sin(2*pi*({freq_i}*time + {phase_i}/360 + {jump_i}*min(max((time - {jump_at})/1n, 0), 1)))
Bin i_n 0 V = {cm} - {amp_i}*exp(-time/{tau_i})*sin(2*pi*({freq_i}*time + {phase_i}/360 + {jump_i}*min(max((time - {jump_at})/1n, 0), 1)))
Bqp q_p 0 V = {cm} + {amp_q}*exp(-time/{tau_q})*sin(2*pi*({freq_q}*time + {phase_q}/360 + {jump_q}*min(max((time - {jump_at})/1n, 0), 1)))
Bqn q_n 0 V = {cm} - {amp_q}*exp(-time/{tau_q})*sin(2*pi*({freq_q}*time + {phase_q}/360 + {jump_q}*min(max((time - {jump_at})/1n, 0), 1)))

.control
tran 5p $&stop 0 5p
let half = fin/2
let tlock = decide
.include ../../benches/divider_lock.ctl
let drift_i_early = drift[0]
let drift_i_late = drift[1]
let drift_q_early = drift[2]
let drift_q_late = drift[3]
echo "locked = $&ok"
echo "quadrature = $&dq"
echo "peak_to_peak = $&vpp"
echo "peak_to_peak_q = $&vppq"
echo "fall_i = $&fall"
echo "fall_q = $&fallq"
echo "drift_i_early = $&drift_i_early"
echo "drift_i_late = $&drift_i_late"
echo "drift_q_early = $&drift_q_early"
echo "drift_q_late = $&drift_q_late"
.endc
