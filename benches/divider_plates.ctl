* coarse-trim plates of a free-running run with divider I's bank off and divider Q's bank on:
* DC level of each plate (V) over the whole periods t1 to t2 (I) and u1 to u2 (Q) that
* divider_frequency.ctl counted, and the conductance that I's off bank adds across i_p, i_n (S)

* input check
let counted = 0
let counted = (t1 gt 0) * (t2 gt t1) * (u1 gt 0) * (u2 gt u1)
if counted = 0
  echo "Error: divider plates: no whole periods in t1, t2, u1 and u2"
  quit 1
end
let vdi = 0
let vdi = v(i_p) - v(i_n)
let given = length(vdi) eq length(time)
if given = 0
  echo "Error: divider plates: v(i_p) or v(i_n) is missing"
  quit 1
end

* plate levels, off on I and on on Q
let off_min = 1e3
let off_max = -1e3
let on_min = 1e3
let on_max = -1e3
foreach p a9 b9 a8 b8 a7 b7 a6 b6
  let level = 0
  let level = v(xpair.xi.$p)
  let given = length(level) eq length(time)
  if given = 0
    echo "Error: divider plates: v(xpair.xi.$p) is missing"
    quit 1
  end
  let dc = -1e3
  meas tran dc avg level from=$&t1 to=$&t2
  let off_min = (dc lt off_min)*dc + (dc ge off_min)*off_min
  let off_max = (dc gt off_max)*dc + (dc le off_max)*off_max

  let level = 0
  let level = v(xpair.xq.$p)
  let given = length(level) eq length(time)
  if given = 0
    echo "Error: divider plates: v(xpair.xq.$p) is missing"
    quit 1
  end
  let dc = -1e3
  meas tran dc avg level from=$&u1 to=$&u2
  let on_min = (dc lt on_min)*dc + (dc ge on_min)*on_min
  let on_max = (dc gt on_max)*dc + (dc le on_max)*on_max
end
let measured = (off_min gt -1e3) * (on_min gt -1e3)
if measured = 0
  echo "Error: divider plates: no mean level of a plate"
  quit 1
end

* power into each off plate: the mim current c d(v(out) - v(plate))/dt times the plate
* voltage, over whole periods, so the capacitor's own stored energy cancels out. c comes from
* the deck's own copies of the bank's mims (xcref9 to xcref6), because an extracted pair's
* devices are renumbered
let caps = vector(4)*0
let caps[0] = @c.xcref9.c1[capacitance]
let caps[1] = @c.xcref8.c1[capacitance]
let caps[2] = @c.xcref7.c1[capacitance]
let caps[3] = @c.xcref6.c1[capacitance]
let given = vecmin(caps) gt 0
if given = 0
  echo "Error: divider plates: no capacitance of the reference mims xcref9, xcref8, xcref7 or xcref6"
  quit 1
end
let power = 0
let k = 0
foreach bit 9 8 7 6
  let cap = caps[k]
  let flow = v(xpair.xi.a$bit)*cap*deriv(v(i_p) - v(xpair.xi.a$bit))
  let share = 0
  meas tran share avg flow from=$&t1 to=$&t2
  let power = power + share
  let flow = v(xpair.xi.b$bit)*cap*deriv(v(i_n) - v(xpair.xi.b$bit))
  let share = 0
  meas tran share avg flow from=$&t1 to=$&t2
  let power = power + share
  let k = k + 1
end
let square = vdi*vdi
let mean_square = 0
meas tran mean_square avg square from=$&t1 to=$&t2
let given = mean_square gt 0
if given = 0
  echo "Error: divider plates: divider I does not swing"
  quit 1
end
let loss = power/mean_square
