* lock decision at the expected output frequency half (Hz), over the 24 ns before tlock (s)

* input check
let given = 0
let given = half gt 0
if given = 0
  echo "Error: divider lock: no expected output frequency in half"
  quit 1
end
let given = 0
let given = tlock ge 30n
if given = 0
  echo "Error: divider lock: no decision time of at least 30 ns in tlock"
  quit 1
end
let tend = 0
let tend = time[length(time) - 1]
if tend lt tlock - 10p
  echo "Error: divider lock: the run ends at $&tend s, before $&tlock s"
  quit 1
end

* a missing node leaves the scalar preset, where a dead output would still give a full waveform
let vdi = 0
let vdq = 0
let vdi = v(i_p) - v(i_n)
let vdq = v(q_p) - v(q_n)
let given = (length(vdi) eq length(time)) * (length(vdq) eq length(time))
if given = 0
  echo "Error: divider lock: v(i_p), v(i_n), v(q_p) or v(q_n) is missing"
  quit 1
end

* output phase against the input in three windows, locked when it holds still
let ok = 1
let ph_i = vector(3)*0
let ph_q = vector(3)*0
let k = 0
while k < 3
  let w = tlock - 24n + 10n*k
  let ti = -1
  let tq = -1
  meas tran ti when vdi=0 rise=1 td=$&w
  meas tran tq when vdq=0 rise=1 td=$&w
  if ti < 0
    let ok = 0
  end
  if tq < 0
    let ok = 0
  end
  let ph_i[k] = ti*half - floor(ti*half)
  let ph_q[k] = tq*half - floor(tq*half)
  let k = k + 1
end
let drift = vector(4)*0 + 1
if ok = 1
  let drift[0] = ph_i[1] - ph_i[0]
  let drift[1] = ph_i[2] - ph_i[1]
  let drift[2] = ph_q[1] - ph_q[0]
  let drift[3] = ph_q[2] - ph_q[1]
  let drift = abs(drift - floor(drift + 0.5))
  if vecmax(drift) > 0.03
    let ok = 0
  end
  if drift[1] > 0.005
    let ok = 0
  end
  if drift[3] > 0.005
    let ok = 0
  end
end

* swing of both outputs in the last two 8 ns windows, where a dead output reads 0 and only a
* failed meas keeps the negative preset
let vpp = -1
let vppq = -1
let early = -1
let earlyq = -1
let w0 = tlock - 16n
let w1 = tlock - 8n
meas tran early pp vdi from=$&w0 to=$&w1
meas tran vpp pp vdi from=$&w1 to=$&tlock
meas tran earlyq pp vdq from=$&w0 to=$&w1
meas tran vppq pp vdq from=$&w1 to=$&tlock
let measured = 0
let measured = (early ge 0) * (vpp ge 0) * (earlyq ge 0) * (vppq ge 0)
if measured = 0
  echo "Error: divider lock: no peak-to-peak of v(i_p) - v(i_n) or v(q_p) - v(q_n) over the last 16 ns"
  quit 1
end
if vpp < 0.1
  let ok = 0
end
if vppq < 0.1
  let ok = 0
end

* a divider held at a phase where the injection cannot cover the tank's loss stays phase
* locked while its swing decays, so a fall of more than 2% from one window to the next fails
let fall = 100*(early - vpp)/(early + (early eq 0))
let fallq = 100*(earlyq - vppq)/(earlyq + (earlyq eq 0))
if fall > 2
  let ok = 0
end
if fallq > 2
  let ok = 0
end

* lag of Q behind I in cycles, last window
let dq = ph_q[2] - ph_i[2]
let dq = dq - floor(dq)
