* lock decision at the expected output frequency half (Hz)

* input check
let given = 0
let given = half gt 0
if given = 0
  echo "Error: divider lock: no expected output frequency in half"
  quit 1
end
let tend = 0
let tend = time[length(time) - 1]
if tend lt 89.99n
  echo "Error: divider lock: the run ends at $&tend s, before 90 ns"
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
foreach w 66n 76n 86n
  let ti = -1
  let tq = -1
  meas tran ti when vdi=0 rise=1 td=$w
  meas tran tq when vdq=0 rise=1 td=$w
  if ti < 0
    let ok = 0
  end
  if tq < 0
    let ok = 0
  end
  let ph_i_$w = ti*half - floor(ti*half)
  let ph_q_$w = tq*half - floor(tq*half)
end
let drift = vector(4)*0 + 1
if ok = 1
  let drift[0] = ph_i_76n - ph_i_66n
  let drift[1] = ph_i_86n - ph_i_76n
  let drift[2] = ph_q_76n - ph_q_66n
  let drift[3] = ph_q_86n - ph_q_76n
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

* swing of both outputs in two late windows, where a dead output reads 0 and only a failed
* meas keeps the negative preset
let vpp = -1
let vppq = -1
let early = -1
let earlyq = -1
meas tran early pp vdi from=74n to=82n
meas tran vpp pp vdi from=82n to=90n
meas tran earlyq pp vdq from=74n to=82n
meas tran vppq pp vdq from=82n to=90n
let measured = 0
let measured = (early ge 0) * (vpp ge 0) * (earlyq ge 0) * (vppq ge 0)
if measured = 0
  echo "Error: divider lock: no peak-to-peak of v(i_p) - v(i_n) or v(q_p) - v(q_n) over 74 to 90 ns"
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
let dq = ph_q_86n - ph_i_86n
let dq = dq - floor(dq)
