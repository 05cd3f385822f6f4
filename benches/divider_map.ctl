* next pair of codes for the coarse map (coarse on I, coarse_q on Q), outward from the band code
* track, until code 8 and two codes beyond each end of the sweep (xlow to xhigh at the input, Hz)
* are mapped or the bank ends; mapping drops to 0 when the map is complete. unmapped codes read 0.
* with a falling map, the nearest and the next nearest code of every input in the sweep are then
* the same as with all sixteen codes mapped.

* input check
let given = 0
let given = (length(const.fmap) eq 16) * (const.track ge 0) * (const.track le 15) * (const.xhigh gt const.xlow)
if given = 0
  echo "Error: divider map: no sixteen-code fmap, band code in track, or sweep in xlow and xhigh"
  quit 1
end

* codes already mapped
while const.below ge 0
  if const.fmap[const.below] > 0
    let const.below = const.below - 1
  else
    break
  end
end
while const.above le 15
  if const.fmap[const.above] > 0
    let const.above = const.above + 1
  else
    break
  end
end

* ends covered
let high_done = const.below lt 0
if high_done = 0
  if const.below + 2 le const.track
    let high_done = (2*const.fmap[const.below + 2] ge const.xhigh) * (const.below lt 8)
  end
end
let low_done = const.above gt 15
if low_done = 0
  if const.above - 2 ge const.track
    let low_done = (2*const.fmap[const.above - 2] le const.xlow) * (const.above gt 8)
  end
end

* next pair, one from each open side, or two from the one side still open
let const.mapping = 1
if high_done = 0
  let const.coarse = const.below
  let const.below = const.below - 1
  if low_done = 0
    let const.coarse_q = const.above
    let const.above = const.above + 1
  else
    while const.below ge 0
      if const.fmap[const.below] > 0
        let const.below = const.below - 1
      else
        break
      end
    end
    let const.coarse_q = const.coarse
    if const.below ge 0
      let const.coarse_q = const.below
      let const.below = const.below - 1
    end
  end
else
  if low_done = 0
    let const.coarse = const.above
    let const.above = const.above + 1
    while const.above le 15
      if const.fmap[const.above] > 0
        let const.above = const.above + 1
      else
        break
      end
    end
    let const.coarse_q = const.coarse
    if const.above le 15
      let const.coarse_q = const.above
      let const.above = const.above + 1
    end
  else
    let const.mapping = 0
  end
end

* the choice of code relies on a map that falls with the code
if const.mapping = 0
  let last = 1e12
  let c = 0
  while c < 16
    if const.fmap[c] > 0
      if const.fmap[c] ge last
        echo "Error: divider map: code $&c free-runs at or above a lower code"
        quit 1
      end
      let last = const.fmap[c]
    end
    let c = c + 1
  end
end
