* lock span search over a known locking range (low to high, in Hz)
* twice the coarse map falls from 4.2 GHz by 30 MHz a code. the code broken never locks, and neither does the input gap.
.csparam low={low}
.csparam high={high}
.csparam broken={broken}
.csparam gap={gap}
Rdummy rail 0 1k
Vdummy rail 0 1

.control
let fmap = 2.1e9 - 15e6*vector(16)
let fstep = 30e6
let nmax = 10
let lo = 4e9
let hi = 4e9
let unlocked_low = 0
let unlocked_high = 0
let fin = 4e9
let coarse = 0
let dir = 1
let n = 0
let attempt = 0
let tried = -1
let done = 0

let points = 0
while done = 0
  .include ../../benches/divider_coarse.ctl
  let ok = (fin ge low - 1e6) * (fin le high + 1e6) * (coarse ne broken) * (abs(fin - gap) gt 1e6)
  echo "point $&fin coarse $&coarse locked $&ok"
  .include ../../benches/divider_span.ctl
  let points = points + 1
  if points > 100
    echo "Error: the sweep did not end"
    quit 1
  end
end
echo "lock_low = $&lo"
echo "lock_high = $&hi"
echo "points = $&points"
echo "unlocked_low = $&unlocked_low"
echo "unlocked_high = $&unlocked_high"
quit 0
.endc
