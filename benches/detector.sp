quadrature detector decisions, null and order
.param period=500p
.param edge=30p
.param high={period/2-edge}

* supplies, the 90 degree detector on its own for idd
Vdd vdd 0 {vdd}
Vdd90 vdd90 0 {vdd}

* 2 ghz clocks, q delayed by the i-to-q spacing in degrees
Vi si 0 pulse(0 {vdd} 0 {edge} {edge} {high} {period})
Vib sib 0 pulse(0 {vdd} {period/2} {edge} {edge} {high} {period})
Vi51 si51 0 pulse(0 {vdd} 0 {edge} {edge} {high+0.01*period} {period})
Vq88 sq88 0 pulse(0 {vdd} {88/360*period} {edge} {edge} {high} {period})
Vqb88 sqb88 0 pulse(0 {vdd} {88/360*period+period/2} {edge} {edge} {high} {period})
Vq92 sq92 0 pulse(0 {vdd} {92/360*period} {edge} {edge} {high} {period})
Vqb92 sqb92 0 pulse(0 {vdd} {92/360*period+period/2} {edge} {edge} {high} {period})
Vq90 sq90 0 pulse(0 {vdd} {90/360*period} {edge} {edge} {high} {period})
Vqb90 sqb90 0 pulse(0 {vdd} {90/360*period+period/2} {edge} {edge} {high} {period})
Vqlead sqlead 0 pulse(0 {vdd} {270/360*period} {edge} {edge} {high} {period})
Vqblead sqblead 0 pulse(0 {vdd} {270/360*period-period/2} {edge} {edge} {high} {period})

* 125 mhz reference, rising at 4 ns + k x 8 ns
Vclk sclk 0 pulse(0 {vdd} 4n {edge} {edge} {4n-edge} 8n)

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
.endc
.end
