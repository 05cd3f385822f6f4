* sustained lock of each divider still judged (live_i, live_q) at the end of a staircase step
* (tend, s), each at its own expected output frequency (half_i, half_q, Hz), against the swing
* limit (limit, V peak to peak differential); gives held_i and held_q

* input check
let given = 0
let given = (half_i gt 0) * (half_q gt 0) * (limit gt 0) * (tend ge 20n)
if given = 0
  echo "Error: divider sustain: no expected frequencies, swing limit or step end of at least 20 ns"
  quit 1
end
let last = 0
let last = time[length(time) - 1]
if last lt tend - 10p
  echo "Error: divider sustain: the run ends at $&last s, before $&tend s"
  quit 1
end
let vdi = 0
let vdq = 0
let vdi = v(i_p) - v(i_n)
let vdq = v(q_p) - v(q_n)
let given = (length(vdi) eq length(time)) * (length(vdq) eq length(time))
if given = 0
  echo "Error: divider sustain: v(i_p), v(i_n), v(q_p) or v(q_n) is missing"
  quit 1
end

* phase against the expected frequency at the start of each of the last two 8 ns windows
* and at the end; a missing crossing reads as unlocked
let ph_i = vector(3)*0
let ph_q = vector(3)*0
let seen_i = 1
let seen_q = 1
let k = 0
while k < 3
  let w = tend - 17n + 8n*k
  let ti = -1
  let tq = -1
  meas tran ti when vdi=0 rise=1 td=$&w > /dev/null
  meas tran tq when vdq=0 rise=1 td=$&w > /dev/null
  let seen_i = seen_i * (ti gt 0)
  let seen_q = seen_q * (tq gt 0)
  let ph_i[k] = ti*half_i - floor(ti*half_i)
  let ph_q[k] = tq*half_q - floor(tq*half_q)
  let k = k + 1
end
let slip_i = vector(2)
let slip_q = vector(2)
let slip_i[0] = ph_i[1] - ph_i[0]
let slip_i[1] = ph_i[2] - ph_i[1]
let slip_q[0] = ph_q[1] - ph_q[0]
let slip_q[1] = ph_q[2] - ph_q[1]
let slip_i = abs(slip_i - floor(slip_i + 0.5))
let slip_q = abs(slip_q - floor(slip_q + 0.5))

* swing over the last two windows; only a failed meas keeps the negative preset
let early_i = -1
let late_i = -1
let early_q = -1
let late_q = -1
let w0 = tend - 16n
let w1 = tend - 8n
meas tran early_i pp vdi from=$&w0 to=$&w1 > /dev/null
meas tran late_i pp vdi from=$&w1 to=$&tend > /dev/null
meas tran early_q pp vdq from=$&w0 to=$&w1 > /dev/null
meas tran late_q pp vdq from=$&w1 to=$&tend > /dev/null
let measured = 0
let measured = (early_i ge 0) * (late_i ge 0) * (early_q ge 0) * (late_q ge 0)
if measured = 0
  echo "Error: divider sustain: no peak-to-peak of v(i_p) - v(i_n) or v(q_p) - v(q_n) over the last 16 ns"
  quit 1
end
let drop_i = 100*(early_i - late_i)/(early_i + (early_i eq 0))
let drop_q = 100*(early_q - late_q)/(early_q + (early_q eq 0))

* held: phase within 0.03 cycle over the first window, which still holds the step's own
* transient, and 0.01 over the last; swing above the limit and not falling by more than 2%
* from one window to the next. Just past the edge a divider slips tenths of a cycle in 8 ns,
* while one still settling near it moved up to 0.006 cycle at ff.
let held_i = live_i * seen_i * (slip_i[0] le 0.03) * (slip_i[1] le 0.01) * (late_i ge limit) * (drop_i le 2)
let held_q = live_q * seen_q * (slip_q[0] le 0.03) * (slip_q[1] le 0.01) * (late_q ge limit) * (drop_q le 2)
