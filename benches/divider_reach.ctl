* sustained range each side in percent (sustained_low, sustained_high) from the last step held
* in reach (low side I and Q, then high side I and Q) and the step size (stair_step, a share
* of the free-running frequency)

* input check
let given = 0
let given = (length(reach) eq 4) * (stair_step gt 0)
if given = 0
  echo "Error: divider reach: reach needs 4 last steps and stair_step a positive share"
  quit 1
end
let given = 0
let given = (vecmin(reach) ge -1) * (vecmax(reach - floor(reach)) eq 0)
if given = 0
  echo "Error: divider reach: a last step held is below -1 or not whole"
  quit 1
end

* worst of I and Q; -1 (not held at the free-running frequency) counts as 0
let side = vector(4)
let side = reach*(reach gt 0)
let low_steps = vecmin(side[0,1])
let high_steps = vecmin(side[2,3])
let sustained_low = 100*stair_step*low_steps + 0
let sustained_high = 100*stair_step*high_steps + 0
let unheld = vecmin(reach) lt 0
