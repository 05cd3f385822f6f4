* nulls of the two chopped passes, in degrees of i-to-q rising-edge spacing
* null_level, below_level and above_level hold the averaged difference in mV at exact quadrature
* and step degrees either side of it, each with chop low then high; threshold is the comparator's in mV

* input check
let given = 0
let given = (length(null_level) eq 2) * (length(below_level) eq 2) * (length(above_level) eq 2)
if given = 0
  echo "Error: detector null: null_level, below_level and above_level need one entry for each chop state"
  quit 1
end
let given = 0
let given = (length(step) eq 1) * (length(threshold) eq 1)
if given = 0
  echo "Error: detector null: step and threshold need one value each"
  quit 1
end
let given = step gt 0
if given = 0
  echo "Error: detector null: step must be positive"
  quit 1
end

* the rotation must invert the error against everything behind it
let gain = (above_level - below_level)/(2*step)
let given = (gain[0] gt 0) * (gain[1] lt 0)
if given = 0
  echo "Error: detector null: the gain does not change sign from chop low to chop high"
  quit 1
end

* each pass ends where the averaged difference meets the threshold
let pass_error0 = (threshold - null_level[0])/gain[0]
let pass_error1 = (threshold - null_level[1])/gain[1]
let null_error = (pass_error0 + pass_error1)/2
let null_error_deg = abs(null_error)
let pass_error_deg = (abs(pass_error0) ge abs(pass_error1))*abs(pass_error0) + (abs(pass_error0) lt abs(pass_error1))*abs(pass_error1)
