* free-running frequency of divider I (fr) and divider Q (frq) in Hz, 20 periods from 24 ns
let vdi = 0
let vdq = 0
let vdi = v(i_p) - v(i_n)
let vdq = v(q_p) - v(q_n)
let fr = 0
let frq = 0
let t1 = -1
let t2 = -1
let u1 = -1
let u2 = -1
meas tran t1 when vdi=0 rise=1 td=24n
meas tran t2 when vdi=0 rise=21 td=24n
meas tran u1 when vdq=0 rise=1 td=24n
meas tran u2 when vdq=0 rise=21 td=24n
let counted = 0
let counted = (t1 gt 0) * (t2 gt t1)
if counted = 0
  echo "Error: divider frequency: fewer than 21 rising crossings of v(i_p) - v(i_n) after 24 ns"
  quit 1
end
let counted = 0
let counted = (u1 gt 0) * (u2 gt u1)
if counted = 0
  echo "Error: divider frequency: fewer than 21 rising crossings of v(q_p) - v(q_n) after 24 ns"
  quit 1
end
let fr = 20/(t2 - t1)
let frq = 20/(u2 - u1)
