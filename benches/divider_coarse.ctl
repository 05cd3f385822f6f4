* coarse code whose free-running frequency is nearest half of fin, other than the one tried
let best = 1e12
let c = 0
while c < length(const.fmap)
  let err = abs(2*const.fmap[c] - const.fin)
  if err < best
    if c ne const.tried
      let best = err
      let const.coarse = c
    end
  end
  let c = c + 1
end
