* tank frequency in GHz, 40 periods of the difference from 8 ns

* meas output goes to /dev/null because its own name = value lines would be read as figures.
* a failed meas keeps the preset, which the check below rejects.
let fosc = 0
let tstart = -1
let tstop = -1
meas tran tstart when v(tank_p)=v(tank_n) rise=1 td=8n > /dev/null
meas tran tstop when v(tank_p)=v(tank_n) rise=41 td=8n > /dev/null
let counted = 0
let counted = (tstart gt 0) * (tstop gt tstart)
if counted = 0
  echo "Error: vco frequency: fewer than 41 rising crossings of v(tank_p) - v(tank_n) after 8 ns"
  quit 1
end
let fosc = 40e-9/(tstop - tstart)
