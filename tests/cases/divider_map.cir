* coarse map from the band code outward over a known falling map (start and step in Hz, one code
* raised by bump_hz), as the divider bench runs it
* the first run maps the band code on both dividers and the second codes 0 and 15, as the plate run does.
* every input of the sweep must then choose the same code, and the same retry code, as with the full map.
.csparam track={track}
.csparam steps={steps}
.csparam bump={bump}
.csparam bump_hz={bump_hz}
.csparam start={start}
.csparam step={step}
Rdummy rail 0 1k
Vdummy rail 0 1

.control
let full = start - step*vector(16)
let full[bump] = full[bump] + bump_hz
let fmap = vector(16)*0
let fmap[track] = full[track]
let fmap[0] = full[0]
let fmap[15] = full[15]
let below = track - 1
let above = track + 1
let xlow = 4e9 - steps*30e6
let xhigh = 4e9 + steps*30e6
let mapping = 1
let coarse = -1
let coarse_q = -1
let runs = 2
let repeats = 0
while mapping = 1
  .include ../../benches/divider_map.ctl
  if mapping = 1
    let repeats = repeats + (fmap[coarse] > 0) + (fmap[coarse_q] > 0)*(coarse_q ne coarse)
    let fmap[coarse] = full[coarse]
    let fmap[coarse_q] = full[coarse_q]
    let runs = runs + 1
  end
  if runs > 20
    echo "Error: the map did not end"
    quit 1
  end
end
let mapped = sum(fmap gt 0)

* codes chosen against the full map and against the partial one
let partial = fmap
let same = 1
let x = xlow
while x < xhigh + 1e6
  let fin = x
  foreach try 0 1
    let fmap = full
    let tried = -1
    if $try = 1
      let tried = chosen
    end
    .include ../../benches/divider_coarse.ctl
    let chosen = coarse
    let fmap = partial
    .include ../../benches/divider_coarse.ctl
    let same = same * (coarse eq chosen)
  end
  let x = x + 30e6
end
echo "runs = $&runs"
echo "mapped = $&mapped"
echo "repeats = $&repeats"
echo "same = $&same"
let low_code = 16
let high_code = -1
let c = 0
while c < 16
  if partial[c] > 0
    if c ne 0
      if c ne 15
        let low_code = (c lt low_code)*c + (c ge low_code)*low_code
        let high_code = (c gt high_code)*c + (c le high_code)*high_code
      end
    end
  end
  let c = c + 1
end
echo "low_code = $&low_code"
echo "high_code = $&high_code"
quit 0
.endc
