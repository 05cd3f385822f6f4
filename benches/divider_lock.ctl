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

* swing, where a dead output reads 0 and only a failed meas keeps the negative preset
let vpp = -1
meas tran vpp pp vdi from=82n to=90n
if vpp < 0
  echo "Error: divider lock: no peak-to-peak of v(i_p) - v(i_n) over 82 to 90 ns"
  quit 1
end
if vpp < 0.1
  let ok = 0
end

* lag of Q behind I in cycles, last window
let dq = ph_q_86n - ph_i_86n
let dq = dq - floor(dq)
