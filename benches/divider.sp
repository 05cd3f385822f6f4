divider pair lock span
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* bias stand-in: 20 uA sink, as nqc_bias gives
.param ibias=20u
Ibias ib 0 {ibias}

* vco stand-in: antiphase tank nodes through the tank source impedance
Vinj_i src_i 0 sin(0 0.5 4g 0 0 0)
Vinj_q src_q 0 sin(0 0.5 4g 0 0 180)
Rinj_i src_i inj_i 100
Rinj_q src_q inj_q 100

* trim codes, set from the control section
Vti9 ti9 0 0
Vti8 ti8 0 0
Vti7 ti7 0 0
Vti6 ti6 0 0
Vti5 ti5 0 0
Vti4 ti4 0 0
Vti3 ti3 0 0
Vti2 ti2 0 0
Vti1 ti1 0 0
Vti0 ti0 0 0
Vtq9 tq9 0 0
Vtq8 tq8 0 0
Vtq7 tq7 0 0
Vtq6 tq6 0 0
Vtq5 tq5 0 0
Vtq4 tq4 0 0
Vtq3 tq3 0 0
Vtq2 tq2 0 0
Vtq1 tq1 0 0
Vtq0 tq0 0 0

Xpair vdd 0 en ib inj_i inj_q ti9 ti8 ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0
+ tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g

* output buffer gates
XCb_ip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.873 l=3.873
XCb_in i_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.873 l=3.873
XCb_qp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.873 l=3.873
XCb_qn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.873 l=3.873

* a small differential kick starts both dividers; the injection then pulls each into
* its own lock point, where a large kick can leave one divider near an unstable point
.ic v(i_p)={vdd+0.005} v(i_n)={vdd-0.005} v(q_p)={vdd+0.005} v(q_n)={vdd-0.005}
.options method=trap

.control
save v(i_p) v(i_n) v(q_p) v(q_n) i(vdd)
setplot const
let vhi = @vdd[dc]
let fmap = vector(16)*0
let fstep = 30e6
let nmax = 10
let free = 0
let iq = 0
let swing = 0
let idd = 0
let lo = 4e9
let hi = 4e9
let coarse = 0
let amp = 0
let fin = 4e9
let code = 0

* jobs: 16 free-running runs for the coarse map, then the sweep up and the sweep down
* from 4.0 GHz (divider_span.ctl)
let job = 0
let dir = 0
let n = 0
let attempt = 0
let tried = -1
let done = 0
while done = 0
  setplot const
  if const.dir = 0
    let const.coarse = const.job
    let const.amp = 0
    let const.fin = 4e9
  else
    let const.amp = 0.5
    .include divider_coarse.ctl
  end
  let const.code = const.coarse*64 + 32

  foreach b 0 1 2 3 4 5 6 7 8 9
    let bit = floor(const.code/2^$b) - 2*floor(const.code/2^($b+1))
    let vb = bit*const.vhi
    alter vti$b dc = $&vb
    alter vtq$b dc = $&vb
  end
  let fin = const.fin
  let amp = const.amp
  alter @vinj_i[sin] = [ 0 $&amp $&fin 0 0 0 ]
  alter @vinj_q[sin] = [ 0 $&amp $&fin 0 0 180 ]

  if const.dir = 0
    tran 10p 36n 0 10p
    .include divider_frequency.ctl
    let const.fmap[const.job] = fr
    echo "coarse $&const.job fine 32 free running at $&fr Hz"
    if const.job = 8
      let const.free = fr
    end
    let const.job = const.job + 1
    if const.job = 16
      let const.dir = 1
      let const.n = 0
    end
  else
    tran 5p 90n 0 5p
    let half = const.fin/2
    .include divider_lock.ctl
    echo "input $&const.fin Hz coarse $&const.coarse locked $&ok drift $&drift"

    if const.n = 0
      if ok = 1
        meas tran ivdd avg i(vdd) from=80n to=90n
        let const.iq = 360*dq
        let const.swing = vpp/2
        let const.idd = -1000*ivdd
      end
    end

    .include divider_span.ctl
  end
end

setplot const
let lock_low = lo/1e9
let lock_high = hi/1e9
let free_ghz = free/1e9
let track_err = 100*(2*free/4e9 - 1)
echo "lock_low_ghz = $&lock_low"
echo "lock_high_ghz = $&lock_high"
echo "free_ghz = $&free_ghz"
echo "track_err_pct = $&track_err"
echo "iq_deg = $&iq"
echo "swing_v = $&swing"
echo "idd_ma = $&idd"
.endc
.end
