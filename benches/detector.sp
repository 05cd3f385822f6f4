quadrature detector null in each chop state, gain, order and comparator threshold
.param period=500p
.param spacing=90
.param duty_i=0.5
.param stop=184n
.param running=1
* the comparator sweep stops the 2 ghz clocks by delaying them past its end, because a pulse
* of zero amplitude still sets a breakpoint at every edge
.param stopped={1-running}
.param force={1-running}

Vdd vdd 0 {vdd}

* buffer outputs, edges like nqc_output_buffer's into its 150 fF, q spaced from i in degrees
.param edge=50p
.param high={period/2-edge}
Vi si 0 pulse(0 {vdd} {stopped} {edge} {edge} {duty_i*period-edge} {period})
Vib sib 0 pulse(0 {vdd} {period/2+stopped} {edge} {edge} {high} {period})
Vq sq 0 pulse(0 {vdd} {spacing/360*period+stopped} {edge} {edge} {high} {period})
Vqb sqb 0 pulse(0 {vdd} {spacing/360*period+period/2+stopped} {edge} {edge} {high} {period})
Ri si ck_i 150
Rib sib ck_ib 150
Rq sq ck_q 150
Rqb sqb ck_qb 150
* adc input and the divider stage or its dummy on each output
Ci ck_i 0 155f
Cib ck_ib 0 155f
Cq ck_q 0 155f
Cqb ck_qb 0 155f

* 125 mhz reference rising at 4 ns + k x 8 ns, chop set at 85 ns, after the decision at 84 ns
Vclk sclk 0 pulse(0 {vdd} 4n 50p 50p {4n-50p} 8n)
Rclk sclk clk 50
Vchop schop 0 pwl(0 0 85n 0 85.05n {vdd}) td={stopped}
Rchop schop chop 1k

Ib ib 0 20u
Xdetector vdd 0 ib clk chop ck_i ck_ib ck_q ck_qb qerr order nqc_quadrature_detector
* control logic's synchroniser inputs
Cqerr qerr 0 5f
Corder order 0 5f

* comparator sweep, clocks stopped and the averaged nodes held through 1 S at vdd/2 plus and
* minus half the difference. The difference rises from -50 to +50 mV in 4 mV steps and falls
* back, one clk cycle a level.
Vhalf half 0 pwl(
+ 1n -0.025 8.9n -0.025 9n -0.023 16.9n -0.023 17n -0.021 24.9n -0.021 25n -0.019 32.9n -0.019
+ 33n -0.017 40.9n -0.017 41n -0.015 48.9n -0.015 49n -0.013 56.9n -0.013 57n -0.011 64.9n -0.011
+ 65n -0.009 72.9n -0.009 73n -0.007 80.9n -0.007 81n -0.005 88.9n -0.005 89n -0.003 96.9n -0.003
+ 97n -0.001 104.9n -0.001 105n +0.001 112.9n +0.001 113n +0.003 120.9n +0.003 121n +0.005 128.9n +0.005
+ 129n +0.007 136.9n +0.007 137n +0.009 144.9n +0.009 145n +0.011 152.9n +0.011 153n +0.013 160.9n +0.013
+ 161n +0.015 168.9n +0.015 169n +0.017 176.9n +0.017 177n +0.019 184.9n +0.019 185n +0.021 192.9n +0.021
+ 193n +0.023 200.9n +0.023 201n +0.025 208.9n +0.025 209n +0.025 216.9n +0.025 217n +0.023 224.9n +0.023
+ 225n +0.021 232.9n +0.021 233n +0.019 240.9n +0.019 241n +0.017 248.9n +0.017 249n +0.015 256.9n +0.015
+ 257n +0.013 264.9n +0.013 265n +0.011 272.9n +0.011 273n +0.009 280.9n +0.009 281n +0.007 288.9n +0.007
+ 289n +0.005 296.9n +0.005 297n +0.003 304.9n +0.003 305n +0.001 312.9n +0.001 313n -0.001 320.9n -0.001
+ 321n -0.003 328.9n -0.003 329n -0.005 336.9n -0.005 337n -0.007 344.9n -0.007 345n -0.009 352.9n -0.009
+ 353n -0.011 360.9n -0.011 361n -0.013 368.9n -0.013 369n -0.015 376.9n -0.015 377n -0.017 384.9n -0.017
+ 385n -0.019 392.9n -0.019 393n -0.021 400.9n -0.021 401n -0.023 408.9n -0.023 409n -0.025 416.9n -0.025
+ ) td={running}
Bforcep forcep 0 v=v(vdd)/2+v(half)
Bforcen forcen 0 v=v(vdd)/2-v(half)
Gforcep 0 xdetector.avg_iq forcep xdetector.avg_iq {force}
Gforcen 0 xdetector.avg_iqb forcen xdetector.avg_iqb {force}

* averagers start at mid-supply, near their value at quadrature
.ic v(xdetector.avg_iq_mid)={vdd/2} v(xdetector.avg_iq)={vdd/2}
.ic v(xdetector.avg_iqb_mid)={vdd/2} v(xdetector.avg_iqb)={vdd/2}

.options method=trap
.tran 10p {stop} 0 10p

.control
* figures pass between runs as shell variables, because vectors stay in the plot of their run
let supply = 0
let level = 0
let decision = 0

* exact quadrature, chop low until 85 ns and high after it
run
let diff = v(xdetector.avg_iq)-v(xdetector.avg_iqb)
meas tran level avg diff from=76n to=84n > /dev/null
let level = 1000*level
set level_90 = "$&level"
meas tran level avg diff from=176n to=184n > /dev/null
let level = 1000*level
set level_90_chop = "$&level"
meas tran supply find v(vdd) at=80n > /dev/null
meas tran decision find v(qerr) at=83.5n > /dev/null
let decision = decision gt supply/2
set qerr_90 = "$&decision"
meas tran decision find v(qerr) at=183.5n > /dev/null
let decision = decision gt supply/2
set qerr_90_chop = "$&decision"
meas tran decision find v(order) at=83.5n > /dev/null
let decision = decision gt supply/2
set order_lag = "$&decision"
meas tran decision find v(order) at=183.5n > /dev/null
let decision = decision gt supply/2
set order_lag_chop = "$&decision"

* charge each port takes over a rising edge, both chop states
meas tran level integ i(Vi) from=80n to=80.25n > /dev/null
let level = -1e15*level
set charge_0 = "$&level"
meas tran level integ i(Vq) from=80.125n to=80.375n > /dev/null
let level = -1e15*level
set charge_1 = "$&level"
meas tran level integ i(Vib) from=80.25n to=80.5n > /dev/null
let level = -1e15*level
set charge_2 = "$&level"
meas tran level integ i(Vqb) from=80.375n to=80.625n > /dev/null
let level = -1e15*level
set charge_3 = "$&level"
meas tran level integ i(Vi) from=180n to=180.25n > /dev/null
let level = -1e15*level
set charge_4 = "$&level"
meas tran level integ i(Vq) from=180.125n to=180.375n > /dev/null
let level = -1e15*level
set charge_5 = "$&level"
meas tran level integ i(Vib) from=180.25n to=180.5n > /dev/null
let level = -1e15*level
set charge_6 = "$&level"
meas tran level integ i(Vqb) from=180.375n to=180.625n > /dev/null
let level = -1e15*level
set charge_7 = "$&level"
let idd = 0
meas tran idd avg i(Vdd) from=76n to=84n > /dev/null
let idd = -1000*idd
set idd_ma = "$&idd"

* two degrees either side for the gain
foreach spacing 88 92
  alterparam spacing=$spacing
  reset
  run
  let diff = v(xdetector.avg_iq)-v(xdetector.avg_iqb)
  meas tran level avg diff from=76n to=84n > /dev/null
  let level = 1000*level
  set level_$spacing = "$&level"
  meas tran level avg diff from=176n to=184n > /dev/null
  let level = 1000*level
  set level_$spacing{_chop} = "$&level"
  meas tran supply find v(vdd) at=80n > /dev/null
  meas tran decision find v(qerr) at=83.5n > /dev/null
  let decision = decision gt supply/2
  set qerr_$spacing = "$&decision"
  meas tran decision find v(qerr) at=183.5n > /dev/null
  let decision = decision gt supply/2
  set qerr_$spacing{_chop} = "$&decision"
end

* ck_i at 51% duty with the rising edges in quadrature
alterparam spacing=90
alterparam duty_i=0.51
reset
run
let diff = v(xdetector.avg_iq)-v(xdetector.avg_iqb)
meas tran level avg diff from=76n to=84n > /dev/null
let level = 1000*level
set level_51 = "$&level"
meas tran level avg diff from=176n to=184n > /dev/null
let level = 1000*level
set level_51_chop = "$&level"

* q leading, order only
alterparam duty_i=0.5
alterparam spacing=270
alterparam stop=12n
reset
run
meas tran supply find v(vdd) at=11.5n > /dev/null
meas tran decision find v(order) at=11.5n > /dev/null
let decision = decision gt supply/2
set order_lead = "$&decision"

* comparator sweep with the 2 ghz clocks stopped
alterparam spacing=90
alterparam running=0
alterparam stop=417n
reset
tran 50p 417n 0 50p
let tried = 52
let sweep_level = vector(tried)
let sweep_decision = vector(tried)
let cycle = 0
while cycle < tried
  let at = cycle*8n + 7.5n
  meas tran level find v(half) at=$&at > /dev/null
  meas tran decision find v(qerr) at=$&at > /dev/null
  meas tran supply find v(vdd) at=$&at > /dev/null
  let sweep_level[cycle] = 2000*level
  let sweep_decision[cycle] = decision gt supply/2
  let cycle = cycle + 1
end
.include comparator_sweep.ctl

* nulls of each pass and of the two together, then the duty case against them
let step = 2
let below_level = vector(2)
let below_level[0] = $level_88
let below_level[1] = $level_88_chop
let above_level = vector(2)
let above_level[0] = $level_92
let above_level[1] = $level_92_chop
let null_level = vector(2)
let null_level[0] = $level_51
let null_level[1] = $level_51_chop
.include detector_null.ctl
let null_duty = null_error
let null_level[0] = $level_90
let null_level[1] = $level_90_chop
.include detector_null.ctl
let null_shift_deg = null_duty - null_error

* clock port loads over both chop states
let charge = vector(8)
let charge[0] = $charge_0
let charge[1] = $charge_1
let charge[2] = $charge_2
let charge[3] = $charge_3
let charge[4] = $charge_4
let charge[5] = $charge_5
let charge[6] = $charge_6
let charge[7] = $charge_7
let bench_load = 155
.include detector_load.ctl

let gain0 = gain[0]
let gain1 = gain[1]
echo "qerr_88 = $qerr_88"
echo "qerr_90 = $qerr_90"
echo "qerr_92 = $qerr_92"
echo "qerr_88_chop = $qerr_88_chop"
echo "qerr_90_chop = $qerr_90_chop"
echo "qerr_92_chop = $qerr_92_chop"
echo "gain_mv_per_deg = $&gain0"
echo "gain_chop_mv_per_deg = $&gain1"
echo "null_mv = $level_90"
echo "null_chop_mv = $level_90_chop"
echo "comparator_crossings = $&crossings"
echo "comparator_threshold_mv = $&threshold"
echo "comparator_hysteresis_mv = $&hysteresis"
echo "pass_error_chop0_deg = $&pass_error0"
echo "pass_error_chop1_deg = $&pass_error1"
echo "pass_error_deg = $&pass_error_deg"
echo "null_error_deg = $&null_error_deg"
echo "null_shift_deg = $&null_shift_deg"
echo "order_lag = $order_lag"
echo "order_lag_chop = $order_lag_chop"
echo "order_lead = $order_lead"
echo "input_load_ff = $&input_load_ff"
echo "input_load_least_ff = $&input_load_least_ff"
echo "idd_ma = $idd_ma"
.endc
.end
