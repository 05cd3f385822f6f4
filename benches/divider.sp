divider pair lock span
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Ven en 0 {vdd}

* bias stand-ins: 20 uA sinks, as nqc_bias gives
.param ibias=20u
Ibias ib 0 {ibias}
Ibuf0 ib_buf0 0 {ibias}
Ibuf1 ib_buf1 0 {ibias}
Ibuf2 ib_buf2 0 {ibias}
Ibuf3 ib_buf3 0 {ibias}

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
* wire estimate
Cw_i_p i_p 0 5f
Cw_i_n i_n 0 5f
Cw_q_p q_p 0 5f
Cw_q_n q_n 0 5f

* output buffers as in nqc_top, on their own supply so that idd_ma stays the pair's
Xbuffer_i vdd_buffer 0 ib_buf0 i_p i_n 0 ck_i nqc_output_buffer
Xbuffer_ib vdd_buffer 0 ib_buf1 i_n i_p 0 ck_ib nqc_output_buffer
Xbuffer_q vdd_buffer 0 ib_buf2 q_p q_n 0 ck_q nqc_output_buffer
Xbuffer_qb vdd_buffer 0 ib_buf3 q_n q_p 0 ck_qb nqc_output_buffer
* sampler load and wire
Cload_i ck_i 0 150f
Cload_ib ck_ib 0 150f
Cload_q ck_q 0 150f
Cload_qb ck_qb 0 150f
Cw_ck_i ck_i 0 10f
Cw_ck_ib ck_ib 0 10f
Cw_ck_q ck_q 0 10f
Cw_ck_qb ck_qb 0 10f

* the vco's band for 4.0 GHz (lock_band of the model bench, with the pair on the tank) is
* 8 at tt, 6 at ss and 9 at ff. The control section tells the corners apart by supply and
* temperature, and vco_band sets the code anywhere else.
.param vco_band=-1
.csparam vco_band={vco_band}
Btemp tsense 0 V=temper

* a small differential kick starts both dividers; the injection then pulls each into
* its own lock point, where a large kick can leave one divider near an unstable point
.ic v(i_p)={vdd+0.005} v(i_n)={vdd-0.005} v(q_p)={vdd+0.005} v(q_n)={vdd-0.005}
.options method=trap

.control
save v(i_p) v(i_n) v(q_p) v(q_n) i(vdd) v(tsense)
setplot const
let celsius = -273
tran 1p 2p
let const.celsius = v(tsense)[0]
setplot const
let vhi = @vdd[dc]
let fmap = vector(16)*0
let fstep = 30e6
let nmax = 5
let free = 0
let iq = 0
let swing = 0
let idd = 0
let lo = 4e9
let hi = 4e9
let coarse = 0
let coarse_q = 0
let amp = 0
let fin = 4e9

* band code of this corner
let band = vco_band
if band < 0
  let tt = (abs(vhi - 1.8) lt 1e-3) * (abs(celsius - 27) lt 0.5)
  let ss = (abs(vhi - 1.71) lt 1e-3) * (abs(celsius - 105) lt 0.5)
  let ff = (abs(vhi - 1.89) lt 1e-3) * (abs(celsius + 40) lt 0.5)
  let band = 9*tt + 7*ss + 10*ff - 1
end
let track = band
if band < 0
  echo "no vco band code for $&vhi V and $&celsius C, so no tracking error; set vco_band"
  let track = 8
end
let track_i = 0
let track_q = 0

* the other fifteen codes, two to a run
let order = vector(16)*0
let count = 0
let c = 0
while c < 16
  if c ne track
    let order[count] = c
    let count = count + 1
  end
  let c = c + 1
end
let order[15] = order[14]

* jobs: nine free-running runs for the coarse map, the first with both dividers on the
* band code at 5 ps for the tracking error, then the sweep up and the sweep down from
* 4.0 GHz (divider_span.ctl)
let job = 0
let dir = 0
let n = 0
let attempt = 0
let tried = -1
let done = 0
while done = 0
  setplot const
  if const.dir = 0
    if const.job = 0
      let const.coarse = const.track
      let const.coarse_q = const.track
    else
      let const.coarse = const.order[2*const.job - 2]
      let const.coarse_q = const.order[2*const.job - 1]
    end
    let const.amp = 0
    let const.fin = 4e9
  else
    let const.amp = 0.5
    .include divider_coarse.ctl
    let const.coarse_q = const.coarse
  end
  let code = const.coarse*64 + 32
  let code_q = const.coarse_q*64 + 32

  foreach b 0 1 2 3 4 5 6 7 8 9
    let bit = floor(code/2^$b) - 2*floor(code/2^($b+1))
    let vb = bit*const.vhi
    alter vti$b dc = $&vb
    let bit = floor(code_q/2^$b) - 2*floor(code_q/2^($b+1))
    let vb = bit*const.vhi
    alter vtq$b dc = $&vb
  end
  let fin = const.fin
  let amp = const.amp
  alter @vinj_i[sin] = [ 0 $&amp $&fin 0 0 0 ]
  alter @vinj_q[sin] = [ 0 $&amp $&fin 0 0 180 ]

  if const.dir = 0
    if const.job = 0
      tran 5p 36n 0 5p
    else
      tran 10p 36n 0 10p
    end
    .include divider_frequency.ctl
    let const.fmap[const.coarse] = fr
    let const.fmap[const.coarse_q] = frq
    echo "coarse $&const.coarse and $&const.coarse_q fine 32 free running at $&fr and $&frq Hz"
    if const.job = 0
      let const.track_i = fr
      let const.track_q = frq
    end
    let const.job = const.job + 1
    if const.job = 9
      let const.dir = 1
      let const.n = 0
    end
  else
    * 10 ps gives the same decisions and codes as 5 ps at tt, ss and ff, in two thirds of the time
    tran 10p 90n 0 10p
    let half = const.fin/2
    .include divider_lock.ctl
    echo "input $&const.fin Hz coarse $&const.coarse locked $&ok drift $&drift swing $&vpp $&vppq fall $&fall $&fallq"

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
let free_ghz = fmap[8]/1e9
echo "lock_low_ghz = $&lock_low"
echo "lock_high_ghz = $&lock_high"
echo "free_ghz = $&free_ghz"
if band ge 0
  let track_i_ghz = track_i/1e9
  let track_q_ghz = track_q/1e9
  let err_i = 100*(track_i/2e9 - 1)
  let err_q = 100*(track_q/2e9 - 1)
  let track_err = (abs(err_i) ge abs(err_q))*err_i + (abs(err_i) lt abs(err_q))*err_q
  echo "track_band = $&band"
  echo "track_i_ghz = $&track_i_ghz"
  echo "track_q_ghz = $&track_q_ghz"
  echo "track_err_pct = $&track_err"
end
echo "iq_deg = $&iq"
echo "swing_v = $&swing"
echo "idd_ma = $&idd"
.endc
.end
