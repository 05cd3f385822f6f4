divider fit, tank and injection coupling at the core's bias
.include header.spice
.include cells.spice
.param coarse=8
.param fine=32
.param f_inject=4g
.include divider_fit_pair.cir

* injection through the divider bench's source impedance; the tank's current sources stay
* open in the operating point
Vinj_i src_i 0 dc 0 ac 0
Vinj_q src_q 0 dc 0 ac 0
Rinj_i src_i inj_i 100
Rinj_q src_q inj_q 100
Itank_p 0 i_p dc 0 ac 0
Itank_n i_n 0 dc 0 ac 0

.csparam f_inject={f_inject}
.options noopiter gminsteps=0

.control
op
let gate = v(xpair.xi_g)
let tail = v(xpair.xi_t)
let tap = v(xpair.xi_s_p)
let half_current = @r.xcoil_i.rp[i]
echo "bias_gate = $&gate"
echo "bias_tail = $&tail"
echo "bias_tap = $&tap"
echo "bias_half_current = $&half_current"

* incident amplitude at the lower gates per volt at the source
alter vinj_i ac = 1
ac lin 1 $&f_inject $&f_inject
let coupling = mag(v(xpair.xi_g))
echo "gate_coupling = $&coupling"

* tank impedance, antiphase current into i_p and i_n
alter vinj_i ac = 0
alter itank_p ac = 1
alter itank_n ac = 1
ac lin 801 1.2g 2.8g
let z_diff = mag(v(i_p) - v(i_n))
wrdata divider_fit_tank.dat z_diff
.endc
.end
