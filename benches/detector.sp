quadrature detector decisions, null and order
.param period=500p
.param edge=30p
.param high={period/2-edge}
.param running=1
* the comparator sweep stops the other clocks by delaying them past its end, because a pulse
* of zero amplitude still sets a breakpoint at every edge and cost ten times the time points
.param stopped={1-running}

* supplies, the 90 degree detector on its own for idd
Vdd vdd 0 {vdd}
Vdd90 vdd90 0 {vdd}

* 2 ghz clocks, q delayed by the i-to-q spacing in degrees
Vi si 0 pulse(0 {vdd} {stopped} {edge} {edge} {high} {period})
Vib sib 0 pulse(0 {vdd} {period/2+stopped} {edge} {edge} {high} {period})
Vi51 si51 0 pulse(0 {vdd} {stopped} {edge} {edge} {high+0.01*period} {period})
Vq88 sq88 0 pulse(0 {vdd} {88/360*period+stopped} {edge} {edge} {high} {period})
Vqb88 sqb88 0 pulse(0 {vdd} {88/360*period+period/2+stopped} {edge} {edge} {high} {period})
Vq92 sq92 0 pulse(0 {vdd} {92/360*period+stopped} {edge} {edge} {high} {period})
Vqb92 sqb92 0 pulse(0 {vdd} {92/360*period+period/2+stopped} {edge} {edge} {high} {period})
Vq90 sq90 0 pulse(0 {vdd} {90/360*period+stopped} {edge} {edge} {high} {period})
Vqb90 sqb90 0 pulse(0 {vdd} {90/360*period+period/2+stopped} {edge} {edge} {high} {period})
Vqlead sqlead 0 pulse(0 {vdd} {270/360*period+stopped} {edge} {edge} {high} {period})
Vqblead sqblead 0 pulse(0 {vdd} {270/360*period-period/2+stopped} {edge} {edge} {high} {period})

* 125 mhz reference, rising at 4 ns + k x 8 ns
Vclk sclk 0 pulse(0 {vdd} {4n+stopped} {edge} {edge} {4n-edge} 8n)

* chop set after the decision at 132 ns
Vchop chop 0 pwl(0 0 138n 0 {138n+edge} {vdd})

* bias stand-ins, 20 uA sinks as nqc_bias gives
.param ibias=20u
Ib88 ib88 0 {ibias}
Ib92 ib92 0 {ibias}
Ib90 ib90 0 {ibias}
Ib51 ib51 0 {ibias}
Iblead iblead 0 {ibias}

* 88 degrees
Ri88 si i88 50
Rib88 sib ib_88 50
Rq88 sq88 q88 50
Rqb88 sqb88 qb88 50
Rclk88 sclk clk88 50
X88 vdd 0 ib88 clk88 chop i88 ib_88 q88 qb88 qerr88 order88 nqc_quadrature_detector
Cqerr88 qerr88 0 5f
Corder88 order88 0 5f

* 92 degrees
Ri92 si i92 50
Rib92 sib ib_92 50
Rq92 sq92 q92 50
Rqb92 sqb92 qb92 50
Rclk92 sclk clk92 50
X92 vdd 0 ib92 clk92 chop i92 ib_92 q92 qb92 qerr92 order92 nqc_quadrature_detector
Cqerr92 qerr92 0 5f
Corder92 order92 0 5f

* 90 degrees, q lagging
Ri90 si i90 50
Rib90 sib ib_90 50
Rq90 sq90 q90 50
Rqb90 sqb90 qb90 50
Rclk90 sclk clk90 50
X90 vdd90 0 ib90 clk90 0 i90 ib_90 q90 qb90 qerr90 order90 nqc_quadrature_detector
Cqerr90 qerr90 0 5f
Corder90 order90 0 5f

* 90 degrees of rising-edge spacing with ck_i at 51% duty
Ri51 si51 i51 50
Rib51 sib ib_51 50
Rq51 sq90 q51 50
Rqb51 sqb90 qb51 50
Rclk51 sclk clk51 50
X51 vdd 0 ib51 clk51 0 i51 ib_51 q51 qb51 qerr51 order51 nqc_quadrature_detector
Cqerr51 qerr51 0 5f
Corder51 order51 0 5f

* q leading by 90 degrees
Rilead si ilead 50
Riblead sib iblead_ 50
Rqlead sqlead qlead 50
Rqblead sqblead qblead 50
Rclklead sclk clklead 50
Xlead vdd 0 iblead clklead 0 ilead iblead_ qlead qblead qerrlead orderlead nqc_quadrature_detector
Cqerrlead qerrlead 0 5f
Corderlead orderlead 0 5f

* comparator sweep, clocks stopped and the averaged nodes held through 1 S at vdd/2 plus and
* minus half the difference. The difference rises from -30 to +30 mV in 4 mV steps and falls
* back, one clk cycle a level, first with chop low and then with chop high.
Vclksweep sclksweep 0 pulse(0 {vdd} {4n+running} {edge} {edge} {4n-edge} 8n)
Vchopsweep chopsweep 0 pwl(0 0 257n 0 {257n+edge} {vdd}) td={running}
Vhalf half 0 pwl(
+ 1n -0.015 8.9n -0.015 9n -0.013 16.9n -0.013 17n -0.011 24.9n -0.011 25n -0.009 32.9n -0.009
+ 33n -0.007 40.9n -0.007 41n -0.005 48.9n -0.005 49n -0.003 56.9n -0.003 57n -0.001 64.9n -0.001
+ 65n +0.001 72.9n +0.001 73n +0.003 80.9n +0.003 81n +0.005 88.9n +0.005 89n +0.007 96.9n +0.007
+ 97n +0.009 104.9n +0.009 105n +0.011 112.9n +0.011 113n +0.013 120.9n +0.013 121n +0.015 128.9n +0.015
+ 129n +0.015 136.9n +0.015 137n +0.013 144.9n +0.013 145n +0.011 152.9n +0.011 153n +0.009 160.9n +0.009
+ 161n +0.007 168.9n +0.007 169n +0.005 176.9n +0.005 177n +0.003 184.9n +0.003 185n +0.001 192.9n +0.001
+ 193n -0.001 200.9n -0.001 201n -0.003 208.9n -0.003 209n -0.005 216.9n -0.005 217n -0.007 224.9n -0.007
+ 225n -0.009 232.9n -0.009 233n -0.011 240.9n -0.011 241n -0.013 248.9n -0.013 249n -0.015 256.9n -0.015
+ 257n -0.015 264.9n -0.015 265n -0.013 272.9n -0.013 273n -0.011 280.9n -0.011 281n -0.009 288.9n -0.009
+ 289n -0.007 296.9n -0.007 297n -0.005 304.9n -0.005 305n -0.003 312.9n -0.003 313n -0.001 320.9n -0.001
+ 321n +0.001 328.9n +0.001 329n +0.003 336.9n +0.003 337n +0.005 344.9n +0.005 345n +0.007 352.9n +0.007
+ 353n +0.009 360.9n +0.009 361n +0.011 368.9n +0.011 369n +0.013 376.9n +0.013 377n +0.015 384.9n +0.015
+ 385n +0.015 392.9n +0.015 393n +0.013 400.9n +0.013 401n +0.011 408.9n +0.011 409n +0.009 416.9n +0.009
+ 417n +0.007 424.9n +0.007 425n +0.005 432.9n +0.005 433n +0.003 440.9n +0.003 441n +0.001 448.9n +0.001
+ 449n -0.001 456.9n -0.001 457n -0.003 464.9n -0.003 465n -0.005 472.9n -0.005 473n -0.007 480.9n -0.007
+ 481n -0.009 488.9n -0.009 489n -0.011 496.9n -0.011 497n -0.013 504.9n -0.013 505n -0.015
+ ) td={running}
Bforcep forcep 0 v=v(vdd)/2+v(half)
Bforcen forcen 0 v=v(vdd)/2-v(half)
Gforcep 0 xsweep.avg_iq forcep xsweep.avg_iq 1
Gforcen 0 xsweep.avg_iqb forcen xsweep.avg_iqb 1
Isweep ibsweep 0 {ibias}
Xsweep vdd 0 ibsweep sclksweep chopsweep 0 vdd 0 vdd qerrsweep ordersweep nqc_quadrature_detector
Cqerrsweep qerrsweep 0 5f
Cordersweep ordersweep 0 5f

.options method=trap
.tran 10p 148n 0 10p

.control
run

let d88 = 0
let d92 = 0
let d90 = 0
let d51 = 0
let supply = 0
let q88 = 0
let q92 = 0
let q88c = 0
let q92c = 0
let olag = 0
let olead = 0
let idd = 0

* averaged difference over one reference period before the chop-0 decision
let diff88 = v(x88.avg_iq)-v(x88.avg_iqb)
let diff92 = v(x92.avg_iq)-v(x92.avg_iqb)
let diff90 = v(x90.avg_iq)-v(x90.avg_iqb)
let diff51 = v(x51.avg_iq)-v(x51.avg_iqb)
meas tran d88 avg diff88 from=124n to=132n > /dev/null
meas tran d92 avg diff92 from=124n to=132n > /dev/null
meas tran d90 avg diff90 from=124n to=132n > /dev/null
meas tran d51 avg diff51 from=124n to=132n > /dev/null

* decisions held after the clk edges at 132 ns (chop 0) and 140 ns (chop 1)
meas tran supply find v(vdd) at=130n > /dev/null
meas tran q88 find v(qerr88) at=137n > /dev/null
meas tran q92 find v(qerr92) at=137n > /dev/null
meas tran q88c find v(qerr88) at=147n > /dev/null
meas tran q92c find v(qerr92) at=147n > /dev/null
meas tran olag find v(order90) at=147n > /dev/null
meas tran olead find v(orderlead) at=147n > /dev/null
meas tran idd avg i(Vdd90) from=124n to=132n > /dev/null

let half = supply/2
let qerr_88 = q88 gt half
let qerr_92 = q92 gt half
let qerr_88_chop = q88c gt half
let qerr_92_chop = q92c gt half
let order_lag = olag gt half
let order_lead = olead gt half
let gain = (d92-d88)/4*1000
let null_mv = d90*1000
let null_shift_deg = -d51*1000/gain
let idd_ma = -idd*1000

echo "qerr_88 = $&qerr_88"
echo "qerr_92 = $&qerr_92"
echo "qerr_88_chop = $&qerr_88_chop"
echo "qerr_92_chop = $&qerr_92_chop"
echo "gain_mv_per_deg = $&gain"
echo "null_mv = $&null_mv"
echo "null_shift_deg = $&null_shift_deg"
echo "order_lag = $&order_lag"
echo "order_lead = $&order_lead"
echo "idd_ma = $&idd_ma"

* comparator sweep with every other clock stopped
alterparam running=0
reset
tran 50p 512n 0 50p
let levels = vector(64)
let decisions = vector(64)
let cycle = 0
while cycle < 64
  let at = cycle*8n + 7.5n
  meas tran level find v(half) at=$&at > /dev/null
  meas tran decision find v(qerrsweep) at=$&at > /dev/null
  meas tran supply find v(vdd) at=$&at > /dev/null
  let levels[cycle] = 2000*level
  let decisions[cycle] = decision gt supply/2
  let cycle = cycle + 1
end

* each chop state in turn
let crossings_chop = vector(2)
let threshold_chop = vector(2)
let hysteresis_chop = vector(2)
let chop = 0
while chop < 2
  let sweep_level = vector(32)
  let sweep_decision = vector(32)
  let index = 0
  while index < 32
    let sweep_level[index] = levels[32*chop + index]
    let sweep_decision[index] = decisions[32*chop + index]
    let index = index + 1
  end
  .include comparator_sweep.ctl
  let crossings_chop[chop] = crossings
  let threshold_chop[chop] = threshold
  let hysteresis_chop[chop] = hysteresis
  let chop = chop + 1
end

* offset after the switches, which chopping reverses
let offset = (threshold_chop[0] - threshold_chop[1])/2
let crossings0 = crossings_chop[0]
let crossings1 = crossings_chop[1]
let threshold0 = threshold_chop[0]
let threshold1 = threshold_chop[1]
let hysteresis0 = hysteresis_chop[0]
let hysteresis1 = hysteresis_chop[1]
echo "comparator_crossings_chop0 = $&crossings0"
echo "comparator_crossings_chop1 = $&crossings1"
echo "comparator_threshold_chop0_mv = $&threshold0"
echo "comparator_threshold_chop1_mv = $&threshold1"
echo "comparator_hysteresis_chop0_mv = $&hysteresis0"
echo "comparator_hysteresis_chop1_mv = $&hysteresis1"
echo "comparator_offset_mv = $&offset"
.endc
.end
