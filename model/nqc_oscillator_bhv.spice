* behavioural vco and divider pair for the settling run
* f0, kv and v0 describe the vco's band curve at the corner, fstep its band step;
* the dividers follow the vco's phase exactly, half its frequency, with phase_div
* cycles of lag, and tank_n injects divider q so q lags i by a quarter cycle.
.subckt nqc_oscillator_bhv vdd vss vctrl band3 band2 band1 band0 tank_p tank_n i_p i_n q_p q_n
+ f0=4e9 kv=80e6 v0=0.9 fstep=38e6 band_ref=8 amp_tank=0.6 cm_tank=0.9 amp_div=0.4 phase_div=0 rout=50

Bcode code vss V = 8*u(v(band3,vss)-0.5*v(vdd,vss)) + 4*u(v(band2,vss)-0.5*v(vdd,vss))
+ + 2*u(v(band1,vss)-0.5*v(vdd,vss)) + u(v(band0,vss)-0.5*v(vdd,vss))

* phase deviation in cycles: 1 nF integrates (f - f0) x 1e-9 A
Cdev dev vss 1n
Bdev vss dev I = 1e-9*(kv*(v(vctrl,vss)-v0) - fstep*(v(code,vss)-band_ref))
Rdev dev vss 1e12

Btank_p tank_p_source vss V = cm_tank + amp_tank*sin(6.283185307*(f0*time + v(dev,vss)))
Btank_n tank_n_source vss V = cm_tank - amp_tank*sin(6.283185307*(f0*time + v(dev,vss)))
Rtank_p tank_p_source tank_p {rout}
Rtank_n tank_n_source tank_n {rout}

Bi_p i_p_source vss V = v(vdd,vss) + amp_div*sin(3.141592654*(f0*time + v(dev,vss)) - 6.283185307*phase_div)
Bi_n i_n_source vss V = v(vdd,vss) - amp_div*sin(3.141592654*(f0*time + v(dev,vss)) - 6.283185307*phase_div)
Bq_p q_p_source vss V = v(vdd,vss) + amp_div*sin(3.141592654*(f0*time + v(dev,vss)) - 6.283185307*(phase_div + 0.25))
Bq_n q_n_source vss V = v(vdd,vss) - amp_div*sin(3.141592654*(f0*time + v(dev,vss)) - 6.283185307*(phase_div + 0.25))
Ri_p i_p_source i_p {rout}
Ri_n i_n_source i_n {rout}
Rq_p q_p_source q_p {rout}
Rq_n q_n_source q_n {rout}
.ends nqc_oscillator_bhv
