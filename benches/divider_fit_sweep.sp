divider fit, large-signal transfer of the divider core
.include header.spice
.include cells.spice
.param coarse=8
.param fine=32
.param bias_gate=1.0
.param bias_tail=0.17
.param span=0.5
.param points=101
.include divider_fit_pair.cir

Rinj_i inj_i 0 100
Rinj_q inj_q 0 100

* the lower gates are driven past the coupling capacitor, and the tail is held at its
* operating point because its bypass holds it there at 2 and 4 GHz
Vgate xpair.xi_g 0 {bias_gate}
Vtail xpair.xi_t 0 {bias_tail}

.csparam bias_gate={bias_gate}
.csparam span={span}
.csparam points={points}
.options noopiter gminsteps=0

.control
save @r.xcoil_i.rp[i] v(xpair.xi_g)
let first = bias_gate - span
let last = bias_gate + span
let step = 2*span/(points - 1)
dc vgate $&first $&last $&step
let half_current = -@r.xcoil_i.rp[i]
wrdata divider_fit_sweep.dat half_current
.endc
.end
