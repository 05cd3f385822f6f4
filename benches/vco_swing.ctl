* least half swing of the tank nodes over 10 to 20 ns, kept in swing

* ngspice measures a window that runs past the end over the part that exists
let tend = 0
let tend = time[length(time) - 1]
if tend lt 19.99n
  echo "Error: vco swing: the run ends at $&tend s, inside the 10 to 20 ns window"
  quit 1
end

* presets no node reaches
let pmax = -1e30
let pmin = -1e30
let nmax = -1e30
let nmin = -1e30
meas tran pmax max v(tank_p) from=10n to=20n > /dev/null
meas tran pmin min v(tank_p) from=10n to=20n > /dev/null
meas tran nmax max v(tank_n) from=10n to=20n > /dev/null
meas tran nmin min v(tank_n) from=10n to=20n > /dev/null
let found = 0
let found = (pmin gt -1e30) * (pmax ge pmin) * (nmin gt -1e30) * (nmax ge nmin)
if found = 0
  echo "Error: vco swing: no extremes of v(tank_p) and v(tank_n) over 10 to 20 ns"
  quit 1
end

let pswing = (pmax - pmin)/2
let nswing = (nmax - nmin)/2
let half = (pswing lt nswing)*pswing + (pswing ge nswing)*nswing
if half < swing
  let swing = half
end
