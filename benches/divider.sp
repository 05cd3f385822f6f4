* divider pair lock span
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
Vinj_i src_i stair_i sin(0 0.5 4g 0 0 0)
Vinj_q src_q stair_q sin(0 0.5 4g 0 0 180)
Rinj_i src_i inj_i 100
Rinj_q src_q inj_q 100

* frequency staircase for the sustained range, in series with the sines and off while they
* run: each divider's input starts at stair_f (Hz) for stair_first, then steps by the share
* stair_d of it every stair_dwell with its phase kept continuous, as a drifting vco moves.
* The swing rises over stair_rise, as the vco's does, because a divider kicked by a few mV
* under the full swing at ss does not start at all.
.param stair_first=60n
.param stair_dwell=20n
.param stair_rise=15n
.csparam stair_first={stair_first}
.csparam stair_dwell={stair_dwell}
Vstair_amp stair_amp 0 0
Vstair_fi stair_fi 0 4g
Vstair_di stair_di 0 0
Vstair_fq stair_fq 0 4g
Vstair_dq stair_dq 0 0
Bstair_i stair_i 0 V = v(stair_amp)*min(time/{stair_rise}, 1)*sin(2*pi*v(stair_fi)*(time + v(stair_di)*{stair_dwell}*
+ ((floor(max((time - {stair_first})/{stair_dwell}, 0)) + 1)*max((time - {stair_first})/{stair_dwell}, 0)
+ - floor(max((time - {stair_first})/{stair_dwell}, 0))*(floor(max((time - {stair_first})/{stair_dwell}, 0)) + 1)/2)))
Bstair_q stair_q 0 V = v(stair_amp)*min(time/{stair_rise}, 1)*sin(2*pi*v(stair_fq)*(time + v(stair_dq)*{stair_dwell}*
+ ((floor(max((time - {stair_first})/{stair_dwell}, 0)) + 1)*max((time - {stair_first})/{stair_dwell}, 0)
+ - floor(max((time - {stair_first})/{stair_dwell}, 0))*(floor(max((time - {stair_first})/{stair_dwell}, 0)) + 1)/2)) + pi)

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
* the coarse bank's mims alone, for their capacitance at this corner in divider_plates.ctl;
* the sizes are those of nqc_ilfd's xc9p to xc6p
XCref9 0 0 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XCref8 0 0 sky130_fd_pr__cap_mim_m3_1 w=5.08 l=5.08
XCref7 0 0 sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XCref6 0 0 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54

Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
* wire estimate
Cw_i_p i_p 0 5f
Cw_i_n i_n 0 5f
Cw_q_p q_p 0 5f
Cw_q_n q_n 0 5f

* output buffers as in nqc_top, on their own supply so that idd_ma stays the pair's.
* Each keeps nqc_output_buffer's input stage, and its inverter chain is replaced by the first
* inverter's gate capacitance, because the chain's edges had the step control reject one point
* in five and doubled the CPU. The tank sees the chain only through the coupling capacitor and
* the input pair's gate-drain capacitance: at 5 ps the tank swing agrees with the whole
* buffer's within 0.1% and its phase within 0.1 ps.
.subckt divider_buffer_input vdd vss ib in_p in_n sel
XMbp ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmp nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMsn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwa srca selb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwb srcb sel tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1 cml_n in_p srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa2 cml_p in_n srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb1 cml_p in_p srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2 cml_n in_n srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp vdd cml_p vss sky130_fd_pr__res_high_po w=1.41 l=6.1
XRn vdd cml_n vss sky130_fd_pr__res_high_po w=1.41 l=6.1
XCc cml_p g1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cwg1 g1 vss 3f
* first inverter's gate
Cgate g1 vss 35f
Rgate g1 vss 1meg
.ends divider_buffer_input
Xbuffer_i vdd_buffer 0 ib_buf0 i_p i_n 0 divider_buffer_input
Xbuffer_ib vdd_buffer 0 ib_buf1 i_n i_p 0 divider_buffer_input
Xbuffer_q vdd_buffer 0 ib_buf2 q_p q_n 0 divider_buffer_input
Xbuffer_qb vdd_buffer 0 ib_buf3 q_n q_p 0 divider_buffer_input

* the vco's band for 4.0 GHz (lock_band of the model bench, with the pair on the tank) is
* 8 at tt, 7 at ss and 9 at ff. The control section tells the corners apart by supply and
* temperature, and vco_band sets the code anywhere else.
.param vco_band=-1
.csparam vco_band={vco_band}
Btemp tsense 0 V=temper

* the vco's least and greatest tank swing (V peak a side) at the band code, over vctrl 0.4 to
* 1.4 V with the extracted pair as its load (bench divider_drive), by corner as vco_band is;
* -1 takes the corner's values
.param sustain_low_v=-1
.param sustain_high_v=-1
.csparam sustain_low_v={sustain_low_v}
.csparam sustain_high_v={sustain_high_v}
* the buffer bench's smallest drive, 0.25 V peak a side, as a differential peak to peak
.param sustain_vpp=1.0
.csparam sustain_vpp={sustain_vpp}

* sustain_range 0 leaves out the sustained range, which the drawn pair's configuration
* (benches/divider_pair.sp) would only repeat
.param sustain_range=1
.csparam sustain_range={sustain_range}

* span_search 0 stops after the tracking run, for the model bench, which needs only the
* sustained range
.param span_search=1
.csparam span_search={span_search}

* the sweep stops span_steps steps from 4.0 GHz; a larger value looks for the ends outside ci.
* lock_check 1 runs every sweep point short and full and counts the decisions that differ.
.param span_steps=5
.csparam span_steps={span_steps}
.param lock_check=0
.csparam lock_check={lock_check}

* a small differential kick starts both dividers; the injection then pulls each into
* its own lock point, where a large kick can leave one divider near an unstable point
.ic v(i_p)={vdd+0.005} v(i_n)={vdd-0.005} v(q_p)={vdd+0.005} v(q_n)={vdd-0.005}
* source stepping from the start: on the extracted pair a newton step of the operating point,
* direct or inside gmin stepping, can hand the kit's cap_var_lvt an argument out of range for
* cosh, an error line that voids the run
* KLU gives the default solver's waveforms to round-off, in less time
.options method=trap noopiter gminsteps=0 klu

.control
save v(i_p) v(i_n) v(q_p) v(q_n) i(vdd) v(tsense) v(inj_i) v(inj_q)
save v(xpair.xi.a9) v(xpair.xi.b9) v(xpair.xi.a8) v(xpair.xi.b8)
save v(xpair.xi.a7) v(xpair.xi.b7) v(xpair.xi.a6) v(xpair.xi.b6)
save v(xpair.xq.a9) v(xpair.xq.b9) v(xpair.xq.a8) v(xpair.xq.b8)
save v(xpair.xq.a7) v(xpair.xq.b7) v(xpair.xq.a6) v(xpair.xq.b6)
setplot const
let celsius = -273
tran 1p 2p
let const.celsius = v(tsense)[0]
setplot const
let vhi = @vdd[dc]
let fmap = vector(16)*0
let fstep = 30e6
let nmax = span_steps
let xlow = 4e9 - nmax*fstep
let xhigh = 4e9 + nmax*fstep
let tshort = 55n
let disagree = 0
let quick = 0
let free = 0
let iq = 0
let swing = 0
let idd = 0
let lo = 4e9
let hi = 4e9
let unlocked_low = 0
let unlocked_high = 0
let coarse = 0
let coarse_q = 0
let amp = 0
let fin = 4e9
let plate_off_min = 0
let plate_off_max = 0
let plate_on_min = 0
let plate_on_max = 0
let bank_off_loss = 0
let bank_off_swing = 0
let runs = 0
let simulated = 0
let points = 0

* band code of this corner
let band = vco_band
let tt = (abs(vhi - 1.8) lt 1e-3) * (abs(celsius - 27) lt 0.5)
let ss = (abs(vhi - 1.71) lt 1e-3) * (abs(celsius - 105) lt 0.5)
let ff = (abs(vhi - 1.89) lt 1e-3) * (abs(celsius + 40) lt 0.5)
if band < 0
  let band = 9*tt + 8*ss + 10*ff - 1
end
let track = band
if band < 0
  echo "no vco band code for $&vhi V and $&celsius C, so no tracking error; set vco_band"
  let track = 8
end
let track_i = 0
let track_q = 0
let below = track - 1
let above = track + 1

* jobs: free-running runs for the coarse map, the first with both dividers on the band code
* at 5 ps for the tracking error, the second with I's bank off and Q's bank on for the plates,
* then pairs outward from the band code (divider_map.ctl); then the sweep up and the sweep
* down from 4.0 GHz (divider_span.ctl). Every run steps at most 5 ps, 50 steps a cycle of the
* 4 GHz input, because trap integration runs the 2 GHz tank 0.3% slow at 16 ps, two thirds of a
* staircase step.
let job = 0
let mapping = 1
let coarse = track
let coarse_q = track
let dir = 0
let n = 0
let attempt = 0
let tried = -1
let done = 0
let tlock = 90n
while done = 0
  setplot const
  if const.dir = 0
    let const.amp = 0
    let const.fin = 4e9
  else
    let const.amp = 0.5
    .include divider_coarse.ctl
    let const.coarse_q = const.coarse
    let const.tlock = const.tshort
    if const.dir*(const.n eq 0) = 1
      let const.tlock = 90n
    end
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
    tran 5p 36n 0 5p
    let const.runs = const.runs + 1
    let const.simulated = const.simulated + 36n
    let const.points = const.points + length(time)
    .include divider_frequency.ctl
    let const.fmap[const.coarse] = fr
    let const.fmap[const.coarse_q] = frq
    echo "coarse $&const.coarse and $&const.coarse_q fine 32 free running at $&fr and $&frq Hz"
    if const.job = 0
      let const.track_i = fr
      let const.track_q = frq
      let const.coarse = 0
      let const.coarse_q = 15
      if const.span_search = 0
        let const.done = 1
      end
    else
      if const.job = 1
        .include divider_plates.ctl
        let const.plate_off_min = off_min
        let const.plate_off_max = off_max
        let const.plate_on_min = on_min
        let const.plate_on_max = on_max
        let const.bank_off_loss = loss
        meas tran bank_vpp pp vdi from=$&t1 to=$&t2
        let const.bank_off_swing = bank_vpp/2
      end
      .include divider_map.ctl
    end
    let const.job = const.job + 1
    if const.mapping = 0
      let const.dir = 1
      let const.n = 0
    end
  else
    * 4.0 GHz runs 90 ns at once. Every other point runs 55 ns first, and one that is not
    * locked there runs 90 ns, so a point only fails on the full run. lock_check runs both at
    * every point.
    tran 5p $&const.tlock 0 5p
    let const.simulated = const.simulated + const.tlock
    let const.runs = const.runs + 1
    let const.points = const.points + length(time)
    let half = const.fin/2
    let tlock = const.tlock
    .include divider_lock.ctl
    let const.quick = ok
    let full = ((ok eq 0) + (const.lock_check eq 1)) gt 0
    if tlock > 89n
      let full = 0
    end
    if full = 1
      echo "input $&const.fin Hz coarse $&const.coarse locked $&ok by $&tlock s, run to 90 ns"
      tran 5p 90n 0 5p
      let const.runs = const.runs + 1
      let const.simulated = const.simulated + 90n
      let const.points = const.points + length(time)
      let half = const.fin/2
      let tlock = 90n
      .include divider_lock.ctl
      let const.disagree = const.disagree + (ok ne const.quick)
    end
    echo "input $&const.fin Hz coarse $&const.coarse locked $&ok at $&tlock s drift $&drift swing $&vpp $&vppq fall $&fall $&fallq"

    if const.n = 0
      if ok = 1
        let w0 = tlock - 10n
        meas tran ivdd avg i(vdd) from=$&w0 to=$&tlock
        let const.iq = 360*dq
        let const.swing = vpp/2
        let const.idd = -1000*ivdd
      end
    end

    .include divider_span.ctl
  end
end

* sustained range at the band code: both dividers on the band code, each driven from twice its
* own free-running frequency in steps of stair_step through the tank's source resistance. The
* first run takes I down and Q up at the vco's least swing, the second I up and Q down at its
* greatest, so each side sees both dividers and both swings in two runs rather than four; a run
* stops once neither divider holds. 250 ohm is half the 2 nH coil's parallel resistance at
* 4 GHz (q of 10). The source is raised by 1.155 against the drop across it into the drawn
* injection input (about 96 fF), and the swing reached at inj_i is printed.
setplot const
let stair_step = 0.005
let stair_steps = 9
let drive_low = sustain_low_v
let drive_high = sustain_high_v
if drive_low < 0
  let drive_low = 0.797*tt + 0.739*ss + 0.815*ff
  let drive_high = 0.820*tt + 0.763*ss + 0.829*ff
end
let sustain = (band ge 0) * (drive_low gt 0) * (drive_high ge drive_low)
let reach = vector(4)*0
let reached_drive = vector(2)*0
if sustain_range = 0
  let sustain = 0
  echo "sustained range left out (sustain_range 0)"
end
if sustain = 0
  if sustain_range = 1
    echo "no band code or vco swing for this corner, so no sustained range; set vco_band, sustain_low_v and sustain_high_v"
  end
else
  let code = track*64 + 32
  foreach b 0 1 2 3 4 5 6 7 8 9
    let bit = floor(code/2^$b) - 2*floor(code/2^($b+1))
    let vb = bit*vhi
    alter vti$b dc = $&vb
    alter vtq$b dc = $&vb
  end
  alter @vinj_i[sin] = [ 0 0 4e9 0 0 0 ]
  alter @vinj_q[sin] = [ 0 0 4e9 0 0 180 ]
  alter rinj_i = 250
  alter rinj_q = 250
  let fi = 2*track_i
  let fq = 2*track_q
  alter vstair_fi dc = $&fi
  alter vstair_fq dc = $&fq
  let tmax = stair_first + stair_steps*stair_dwell + 50p

  * a pause at the end of every step, in a window narrower than two time steps, so that a
  * resumed run does not stop again at once; the pauses serve every run
  let step = 0
  while step le stair_steps
    let pause_from = stair_first + step*stair_dwell
    let pause_to = pause_from + 9p
    stop when time > $&pause_from when time < $&pause_to
    let step = step + 1
  end

  let run = 0
  while run < 2
    setplot const
    let level = run
    let down_i = 1 - run
    let amp = 1.155*((level eq 0)*drive_low + (level eq 1)*drive_high)
    let di = stair_step*(1 - 2*down_i)
    let dq = -di
    alter vstair_amp dc = $&amp
    alter vstair_di dc = $&di
    alter vstair_dq dc = $&dq
    let live_i = 1
    let live_q = 1
    let last_i = -1
    let last_q = -1
    let step = 0
    tran 5p $&tmax 0 5p
    while const.step le const.stair_steps
      let tend = const.stair_first + const.step*const.stair_dwell
      while time[length(time) - 1] lt tend
        resume
      end
      let half_i = const.fi*(1 + const.di*const.step)/2
      let half_q = const.fq*(1 + const.dq*const.step)/2
      let limit = const.sustain_vpp
      let live_i = const.live_i
      let live_q = const.live_q
      .include divider_sustain.ctl
      if const.step = 0
        let w0 = tend - 8n
        let inj_pp = -1
        meas tran inj_pp pp v(inj_i) from=$&w0 to=$&tend > /dev/null
        let const.reached_drive[const.level] = inj_pp/2
      end
      let const.last_i = held_i*const.step + (1 - held_i)*const.last_i
      let const.last_q = held_q*const.step + (1 - held_q)*const.last_q
      let const.live_i = held_i
      let const.live_q = held_q
      echo "sustain run $&const.run step $&const.step: I at $&half_i Hz held $&held_i swing $&late_i drop $&drop_i slip $&slip_i, Q at $&half_q Hz held $&held_q swing $&late_q drop $&drop_q slip $&slip_q"
      let const.step = const.step + 1
      if held_i + held_q = 0
        let const.step = const.stair_steps + 1
      end
    end
    let const.runs = const.runs + 1
    let const.simulated = const.simulated + time[length(time) - 1]
    let const.points = const.points + length(time)
    setplot const
    let reach[2*(1 - down_i)] = last_i
    let reach[2*down_i + 1] = last_q
    let run = run + 1
  end
end

setplot const
let lock_low = lo/1e9
let lock_high = hi/1e9
let free_ghz = fmap[8]/1e9
if span_search = 1
  echo "lock_low_ghz = $&lock_low"
  echo "lock_high_ghz = $&lock_high"
end
if unlocked_low > 0
  let unlocked_low_ghz = unlocked_low/1e9
  echo "unlocked_low_ghz = $&unlocked_low_ghz"
end
if unlocked_high > 0
  let unlocked_high_ghz = unlocked_high/1e9
  echo "unlocked_high_ghz = $&unlocked_high_ghz"
end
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
let loss_us = 1e6*bank_off_loss
echo "plate_off_dc_min_v = $&plate_off_min"
echo "plate_off_dc_max_v = $&plate_off_max"
echo "plate_on_dc_min_v = $&plate_on_min"
echo "plate_on_dc_max_v = $&plate_on_max"
echo "bank_off_loss_us = $&loss_us"
echo "bank_off_swing_v = $&bank_off_swing"
if sustain = 1
  .include divider_reach.ctl
  if unheld = 1
    echo "a divider did not hold at its own free-running frequency in a sustained-range run"
  end
  echo "sustained steps, low side I at the least swing and Q at the greatest, high side I at the greatest and Q at the least: $&reach"
  echo "sustain_drive_low_v = $&drive_low"
  echo "sustain_drive_high_v = $&drive_high"
  let inj_low = reached_drive[0]
  let inj_high = reached_drive[1]
  echo "sustain_inj_low_v = $&inj_low"
  echo "sustain_inj_high_v = $&inj_high"
  echo "sustained_low_pct = $&sustained_low"
  echo "sustained_high_pct = $&sustained_high"
end
let simulated_ns = 1e9*simulated
echo "transient_runs = $&runs"
echo "simulated_ns = $&simulated_ns"
echo "time_points = $&points"
if lock_check = 1
  echo "lock_disagreements = $&disagree"
end

* cpu of every analysis together (total analysis time) and points, for the cpu table
rusage all
.endc
.end
