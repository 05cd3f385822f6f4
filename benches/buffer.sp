nqc_output_buffer testbench

.param amp=0.4
.param selv=0

Vdd vdd 0 {vdd}
.param ibias=20u
Iib ib 0 {ibias}
Vsel sel_drive 0 {selv*vdd}
Rsel sel_drive sel 1k

* tank drive around vdd through 100 ohm a side
Vinp in_p_drive 0 sin({vdd} {amp} 2g 0 0 0)
Vinn in_n_drive 0 sin({vdd} {amp} 2g 0 0 180)
Rinp in_p_drive in_p 100
Rinn in_n_drive in_n 100

Xbuf vdd 0 ib in_p in_n sel out nqc_output_buffer

* 150 fF load, detector latch and divider inputs
Cload out 0 150f
Cnext out 0 10f

.options method=trap
.tran 2p 14n 0 10p

.control
let cycles = 8
let tstart = 9n

* sel 0, sel 1, then sel 0 at 0.25 V
foreach case 0 1 2
  if $case = 0
    alterparam selv=0
    alterparam amp=0.4
  end
  if $case = 1
    alterparam selv=1
    alterparam amp=0.4
  end
  if $case = 2
    alterparam selv=0
    alterparam amp=0.25
  end
  reset
  run

  let half = v(vdd)[0]/2
  let low = v(vdd)[0]*0.1
  let high = v(vdd)[0]*0.9
  let vdiff = v(in_p) - v(in_n)

  * duty over whole cycles, measure output kept off the figure list
  meas tran tfirst when v(out)=$&half rise=1 td=$&tstart > /dev/null
  let on = 0
  let k = 1
  while k le cycles
    meas tran trise when v(out)=$&half rise=$&k td=$&tstart > /dev/null
    meas tran tfall when v(out)=$&half fall=1 td=$&trise > /dev/null
    let on = on + tfall - trise
    let k = k + 1
  end
  meas tran tlast when v(out)=$&half rise=$&k td=$&tstart > /dev/null
  let duty = 100*on/(tlast - tfirst)

  * input zero crossing to the output edge that follows it
  meas tran tin when vdiff=0 rise=2 td=$&tstart > /dev/null
  if $case = 1
    meas tran tout when v(out)=$&half fall=1 td=$&tin > /dev/null
  else
    meas tran tout when v(out)=$&half rise=1 td=$&tin > /dev/null
  end
  let delay = 1e12*(tout - tin)

  if $case = 0
    meas tran isupply avg i(vdd) from=$&tfirst to=$&tlast > /dev/null
    meas tran tr10 when v(out)=$&low rise=2 td=$&tstart > /dev/null
    meas tran tr90 when v(out)=$&high rise=1 td=$&tr10 > /dev/null
    meas tran tf90 when v(out)=$&high fall=2 td=$&tstart > /dev/null
    meas tran tf10 when v(out)=$&low fall=1 td=$&tf90 > /dev/null
    let idd = -1e3*isupply
    let rise = 1e12*(tr90 - tr10)
    let fall = 1e12*(tf10 - tf90)
    set duty_sel0 = "$&duty"
    set delay_sel0 = "$&delay"
    set idd = "$&idd"
    set rise = "$&rise"
    set fall = "$&fall"
  end
  if $case = 1
    set duty_sel1 = "$&duty"
    set delay_sel1 = "$&delay"
  end
  if $case = 2
    set duty_small = "$&duty"
    set delay_small = "$&delay"
  end
end

echo "duty_sel0_pct = $duty_sel0"
echo "duty_sel1_pct = $duty_sel1"
echo "delay_sel0_ps = $delay_sel0"
echo "delay_sel1_ps = $delay_sel1"
echo "duty_small_pct = $duty_small"
echo "delay_small_ps = $delay_small"
echo "idd_ma = $idd"
echo "rise_ps = $rise"
echo "fall_ps = $fall"
.endc

.end
