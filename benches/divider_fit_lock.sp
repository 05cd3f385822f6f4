divider fit, lock at one injection amplitude and frequency
.include header.spice
.include cells.spice
.param coarse=8
.param fine=32
.param amplitude=0.5
.param f_inject=4g
.param stop=40n
.include divider_fit_pair.cir

* antiphase drive through the divider bench's source impedance
Vinj_i src_i 0 sin(0 {amplitude} {f_inject} 0 0 0)
Vinj_q src_q 0 sin(0 {amplitude} {f_inject} 0 0 180)
Rinj_i src_i inj_i 100
Rinj_q src_q inj_q 100

.csparam f_inject={f_inject}
.csparam stop={stop}

* the divider bench's start: a small differential kick, and source stepping in the
* operating point because a newton step can hand cap_var_lvt an argument out of range
.ic v(i_p)={vdd+0.005} v(i_n)={vdd-0.005} v(q_p)={vdd+0.005} v(q_n)={vdd-0.005}
* no klu: with it an 80 ns run at 50 mV stopped at 54.9 ns on cap_var_lvt's cosh range and a
* time step too small, and the default solver runs the same deck through
.options method=trap noopiter gminsteps=0

.control
save v(i_p) v(i_n) v(q_p) v(q_n)
tran 5p $&stop 0 5p
rusage tranpoints
let half = f_inject/2
let tlock = stop
.include divider_lock.ctl
let points = length(time)
echo "fit_lock = $&ok"
echo "fit_drift = $&drift"
echo "fit_swing = $&vpp $&vppq"
echo "fit_points = $&points"
.endc
.end
