* fb edges after a release from reset, in the current plot
* needs vth and inperiod set, and first_max, count_max, count_min, ratio_worst
* and fb_reset, which it updates. meas output goes to /dev/null because its own
* name = value lines would be read as figures, and a failed meas keeps the
* preset, which the checks below reject.
let trelease = 0
let tr1 = 0
let tr2 = 0
let tr3 = 0
let fbreset = 100
meas tran trelease when v(rst)=$vth fall=1 > /dev/null
let tbefore = trelease - 5n
meas tran tr1 when v(fb)=$vth rise=1 from=$&trelease > /dev/null
meas tran tr2 when v(fb)=$vth rise=2 from=$&trelease > /dev/null
meas tran tr3 when v(fb)=$vth rise=3 from=$&trelease > /dev/null
meas tran fbreset max v(fb) from=$&tbefore to=$&trelease > /dev/null
let found = (trelease gt 5n) * (tr1 gt trelease) * (tr2 gt tr1) * (tr3 gt tr2)
if found = 0
  echo "Error: tspc release: rst does not fall after 5 ns or fb rises fewer than three times after it"
  quit 1
end
if fbreset ge $vth
  echo "Error: tspc release: fb rises while rst is high"
  quit 1
end

let first = tr1 - trelease
let count = tr2 - trelease
let ratio = (tr3 - tr2)/$inperiod
if first gt $first_max
  set first_max = "$&first"
end
if count gt $count_max
  set count_max = "$&count"
end
if count lt $count_min
  set count_min = "$&count"
end
if abs(ratio - 16) gt abs($ratio_worst - 16)
  set ratio_worst = "$&ratio"
end
if fbreset gt $fb_reset
  set fb_reset = "$&fbreset"
end
