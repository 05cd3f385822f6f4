* lock span, gap-free from 4.0 GHz in steps of fstep, the first input that fails after its
* retry at each end (unlocked_low, unlocked_high), and the next input

* input check
let decided = 0
let decided = (ok eq 0) + (ok eq 1)
if decided ne 1
  echo "Error: divider span: no lock decision in ok"
  quit 1
end

* a failed point gets one retry with the next nearest coarse code. a failed 4.0 GHz ends
* the search with no span, so that neither end can pass on its own.
if ok = 1
  if const.dir > 0
    let const.hi = const.fin
  else
    let const.lo = const.fin
  end
  let const.tried = -1
  let const.attempt = 0
  let const.n = const.n + 1
else
  if const.attempt = 0
    if const.n > 0
      let const.attempt = 1
      let const.tried = const.coarse
    else
      let const.done = 1
    end
  else
    if const.dir > 0
      let const.unlocked_high = const.fin
    else
      let const.unlocked_low = const.fin
    end
    let const.n = const.nmax + 1
  end
end

* turn down after the sweep up
if const.n > const.nmax
  let const.attempt = 0
  let const.tried = -1
  if const.dir > 0
    let const.dir = -1
    let const.n = 1
  else
    let const.done = 1
  end
end
let const.fin = 4e9 + const.dir*const.n*const.fstep
