* behavioural clock in place of the vco, dividers, buffers and first three
* stages of the feedback divider: the vco's phase in cycles integrated from
* vctrl and the band, f0, kv and v0 its band curve at the corner, and the
* clock a square wave at 1/ratio of the vco frequency (q3 of the divider)
.subckt nqc_feedback_clock_bhv vdd vss vctrl band3 band2 band1 band0 clock
+ f0=4e9 kv=80e6 v0=0.9 fstep=38e6 band_ref=8 ratio=16 sharpness=15 rout=1k

Bcode code vss V = 8*u(v(band3,vss)-0.5*v(vdd,vss)) + 4*u(v(band2,vss)-0.5*v(vdd,vss))
+ + 2*u(v(band1,vss)-0.5*v(vdd,vss)) + u(v(band0,vss)-0.5*v(vdd,vss))

* phase deviation in cycles: 1 nF integrates (f - f0) x 1e-9 A
Cdev dev vss 1n
Bdev vss dev I = 1e-9*(kv*(v(vctrl,vss)-v0) - fstep*(v(code,vss)-band_ref))
Rdev dev vss 1e12

* sharpness 15 gives edges of about 90 ps at 250 MHz, near a tspc stage's own
Bclock clock_source vss V = 0.5*v(vdd,vss)*(1 - tanh(sharpness*cos(6.283185307*(f0*time + v(dev,vss))/ratio)))
Rclock clock_source clock {rout}
.ends nqc_feedback_clock_bhv
