tspc feedback divider, dummy and prescaler

* supply
Vdd vdd 0 {vdd}

* twin 2 GHz drivers, 35 ps edges through 50 ohm
Vck ck_src 0 pulse(0 {vdd} 0 35p 35p 215p 500p)
Rck ck_src ck_drv 50
Vsense_fb ck_drv ck_i 0
Vckd ckd_src 0 pulse(0 {vdd} 0 35p 35p 215p 500p)
Rckd ckd_src ckd_drv 50
Vsense_dummy ckd_drv ck_ib 0

* reset as the logic's retimed output drives it, 100 ps edges through 1 kohm,
* low until the release runs below move its pulse in
Vrst rst_src 0 pulse(0 {vdd} 1 100p 100p 1n 2)
Rrst rst_src rst 1k

* feedback divider and the dummy on the twin driver
Xfb vdd 0 rst ck_i fb nqc_feedback_divider
Xdummy vdd 0 ck_ib nqc_divider_dummy

* fb load: pfd input, wire and the prescaler
Cpfd fb 0 5f
* wire estimate
Cwfb fb 0 5f
Xpre vdd 0 fb fb4 nqc_prescaler
Clogic fb4 0 20f

.options method=trap
.tran 10p 80n

.control
run

* threshold at half supply
let vsup = v(vdd)[0]
let vhalf = vsup/2
set vth = "$&vhalf"

* output frequency and ratio over four fb periods
* every measured vector is preset to 0 so that a failed meas cannot leave a
* stale value, and meas output goes to /dev/null because its own name = value
* lines would be read as figures
let tfb2 = 0
let tfb6 = 0
meas tran tfb2 when v(fb)=$vth rise=2 > /dev/null
meas tran tfb6 when v(fb)=$vth rise=6 > /dev/null
let fb_mhz = 4/(tfb6 - tfb2)/1e6
let ratio_fb = (tfb6 - tfb2)/4/500p
echo "fb_mhz = $&fb_mhz"
echo "ratio_fb = $&ratio_fb"

* input charge on two successive rising edges, one of each stage state
let qfb1 = 0
let qfb2 = 0
let qdum1 = 0
let qdum2 = 0
meas tran qfb1 integ i(vsense_fb) from=19.99n to=20.24n > /dev/null
meas tran qfb2 integ i(vsense_fb) from=20.49n to=20.74n > /dev/null
meas tran qdum1 integ i(vsense_dummy) from=19.99n to=20.24n > /dev/null
meas tran qdum2 integ i(vsense_dummy) from=20.49n to=20.74n > /dev/null
let cin_fb_ff = (qfb1 + qfb2)/2/vsup/1f
let cin_dummy_ff = (qdum1 + qdum2)/2/vsup/1f
echo "cin_fb_ff = $&cin_fb_ff"
echo "cin_dummy_ff = $&cin_dummy_ff"

* prescaler on fb
let tpre1 = 0
let tpre2 = 0
meas tran tpre1 when v(fb4)=$vth rise=1 > /dev/null
meas tran tpre2 when v(fb4)=$vth rise=2 > /dev/null
let ratio_pre = (tpre2 - tpre1)/((tfb6 - tfb2)/4)
echo "ratio_pre = $&ratio_pre"

* delay traced back through the ripple, one stage at a time
* fb rises on the fall of q4, which follows the rise of q3
let tq3 = 0
let tq2 = 0
let tq1 = 0
let tck = 0
meas tran tq3 when v(xfb.q3)=$vth rise=last to=$&tfb6 > /dev/null
meas tran tq2 when v(xfb.q2)=$vth rise=last to=$&tq3 > /dev/null
meas tran tq1 when v(xfb.q1)=$vth rise=last to=$&tq2 > /dev/null
meas tran tck when v(ck_i)=$vth rise=last to=$&tq1 > /dev/null
let delay_ps = (tfb6 - tck)/1p
echo "delay_ps = $&delay_ps"

* supply current over the four fb periods
let idd = 0
meas tran idd avg i(vdd) from=$&tfb2 to=$&tfb6 > /dev/null
let idd_ma = -idd/1m
echo "idd_ma = $&idd_ma"

* release from reset at five phases of ck_i, a fifth of its period apart
* rst rises at 2 ns and falls at 10 ns plus the phase. fb must rise at the
* release itself, again 15 input cycles later from the count, and 16 cycles
* after that. The worst cases are kept in variables, because each tran starts
* a new plot.
set vsupv = "$&vsup"
set inperiod = 500e-12
set first_max = 0
set count_max = 0
set count_min = 1
set ratio_worst = 16
set fb_reset = 0
foreach phase 0 100e-12 200e-12 300e-12 400e-12
  let width = 10e-9 + $phase - 2e-9 - 100e-12
  alter @vrst[pulse] = [ 0 $vsupv 2n 100p 100p $&width 1 ]
  tran 10p 30n
  .include tspc_release.ctl
end
let release_first_edge_ns = $first_max/1n
let release_count_edge_ns = $count_max/1n
let release_count_edge_min_ns = $count_min/1n
echo "release_first_edge_ns = $&release_first_edge_ns"
echo "release_count_edge_ns = $&release_count_edge_ns"
echo "release_count_edge_min_ns = $&release_count_edge_min_ns"
echo "release_ratio_fb = $ratio_worst"
echo "release_fb_in_reset_v = $fb_reset"
alter @vrst[pulse] = [ 0 $vsupv 1 100p 100p 1n 2 ]

* maximum input frequency, stepped up until the ratio breaks
* fb edges are counted from the samples over 64 input cycles, so a stage that
* stops toggling gives a wrong ratio instead of a failed measurement
set fmax = 0
foreach fin 2.0e9 2.5e9 3.0e9 3.5e9 4.0e9 4.5e9 5.0e9 5.5e9 6.0e9 6.5e9 7.0e9
  let period = 1/$fin
  let width = period/2 - 35p
  let tstop = 72*period
  let tstep = period/50
  set periodv = "$&period"
  alter @vck[pulse] = [ 0 $vsupv 0 35p 35p $&width $&period ]
  tran $&tstep $&tstop
  let high = v(fb) gt $vth
  let last = length(high) - 1
  let before = length(high) - 2
  let window = (time[1,$&last] ge 8*$periodv) * (time[1,$&last] lt 72*$periodv)
  let rise = high[1,$&last] * (1 - high[0,$&before]) * window
  let edges = mean(rise)*length(rise)
  let tfirst = vecmin(rise*time[1,$&last] + (1 - rise)*1)
  let tlast = vecmax(rise*time[1,$&last])
  let ratio = 0
  if edges ge 2
    let ratio = (tlast - tfirst)/(edges - 1)/$periodv
  end
  if abs(ratio - 16) gt 0.05
    break
  end
  set fmax = $fin
end
let fmax_ghz = $fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc

.end
