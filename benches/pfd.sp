pfd testbench

.options method=trap
.param per=8n
.param fbper=8n
.param start=2n
.param offset=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference and feedback clocks
Vref ref_src 0 pulse(0 {vdd} {start} 50p 50p {per/2-50p} {per})
Rref ref_src ref 50
Vfb fb_src 0 pulse(0 {vdd} {start+offset} 50p 50p {fbper/2-50p} {fbper})
Rfb fb_src fb 50

Xpfd vdd vss ref fb up up_b dn dn_b nqc_pfd

* pump switch gates
Cup up 0 20f
Cupb up_b 0 20f
Cdn dn 0 20f
Cdnb dn_b 0 20f

* start with both flops cleared
* the dynamic nodes float while ref and fb are low, so the operating point alone leaves them undefined
.ic v(xpfd.up_dyn)={vdd} v(xpfd.dn_dyn)={vdd}

.tran 1p 27n 0 5p

.control
* phase offsets, fb delayed from ref
set offsets = ( 0 50e-12 -50e-12 1e-9 -1e-9 )
let k = 1
foreach tag 0 p50 m50 p1000 m1000
  alterparam offset = $offsets[$&k]
  reset
  run
  let vmid = v(vdd)[0] / 2

  * third cycle, after the start-up edges
  meas tran up_rise when v(up)=vmid rise=3 > /dev/null
  meas tran up_fall when v(up)=vmid fall=3 > /dev/null
  meas tran dn_rise when v(dn)=vmid rise=3 > /dev/null
  meas tran dn_fall when v(dn)=vmid fall=3 > /dev/null
  let up_width = (up_fall - up_rise) * 1e12
  let dn_width = (dn_fall - dn_rise) * 1e12
  echo "up_w_{$tag}_ps = $&up_width"
  echo "dn_w_{$tag}_ps = $&dn_width"

  if k eq 1
    meas tran upb_fall when v(up_b)=vmid fall=3 > /dev/null
    meas tran upb_rise when v(up_b)=vmid rise=3 > /dev/null
    meas tran dnb_fall when v(dn_b)=vmid fall=3 > /dev/null
    meas tran dnb_rise when v(dn_b)=vmid rise=3 > /dev/null
    meas tran supply avg i(Vdd) from=9.5n to=25.5n > /dev/null

    * both high from the later rise to the earlier fall
    let overlap = (vecmin(vecmax(up_fall), dn_fall) - vecmax(vecmax(up_rise), dn_rise)) * 1e12
    echo "reset_ps = $&overlap"
    let mismatch = up_width - dn_width
    echo "mismatch_ps = $&mismatch"

    let skew = (upb_fall - up_rise) * 1e12
    echo "skew_up_rise_ps = $&skew"
    let skew = (upb_rise - up_fall) * 1e12
    echo "skew_up_fall_ps = $&skew"
    let skew = (dnb_fall - dn_rise) * 1e12
    echo "skew_dn_rise_ps = $&skew"
    let skew = (dnb_rise - dn_fall) * 1e12
    echo "skew_dn_fall_ps = $&skew"

    let idd = -supply * 1e3
    echo "idd_ma = $&idd"
  end
  let k = k + 1
end

* frequency detection, fb at 120 mhz over one full cycle slip
alterparam offset = 0
alterparam fbper = 8.3333333n
reset
tran 1p 196n 0 5p
meas tran up_mean avg v(up) from=2n to=194n > /dev/null
meas tran dn_mean avg v(dn) from=2n to=194n > /dev/null
let up_duty = 100 * up_mean / v(vdd)[0]
let dn_duty = 100 * dn_mean / v(vdd)[0]
echo "freq_up_pct = $&up_duty"
echo "freq_dn_pct = $&dn_duty"
.endc
.end
