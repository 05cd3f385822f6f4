* decision changes, threshold and hysteresis of one chop state
* sweep_level holds the tried differences in mV, first rising and then falling, and sweep_decision the decision (0 or 1) at each

* input check
let tried = 0
let tried = length(sweep_level)
let given = 0
let given = (tried ge 4) * (length(sweep_decision) eq tried)
if given = 0
  echo "Error: comparator sweep: sweep_level and sweep_decision need one entry a cycle, at least 4"
  quit 1
end
let index = 0
while index < tried
  let valid = 0
  let valid = (sweep_decision[index] eq 0) + (sweep_decision[index] eq 1)
  if valid = 0
    echo "Error: comparator sweep: decision $&index is neither 0 nor 1"
    quit 1
  end
  let index = index + 1
end

* end of the rising pass
let turn = 0
let index = 1
let rising = 1
while index < tried
  if rising = 1
    if sweep_level[index] gt sweep_level[index - 1]
      let turn = index
    else
      let rising = 0
    end
  else
    if sweep_level[index] ge sweep_level[index - 1]
      echo "Error: comparator sweep: the levels do not rise and then fall"
      quit 1
    end
  end
  let index = index + 1
end
let given = (turn ge 1) * (tried - turn - 1 ge 2)
if given = 0
  echo "Error: comparator sweep: each pass needs at least two levels"
  quit 1
end

* changes of decision in each pass, the threshold being the change nearest zero
let changes = vector(2)
let nearest = vector(2)
let pass = 0
while pass < 2
  let first = (pass eq 0) * 1 + (pass eq 1) * (turn + 2)
  let last = (pass eq 0) * turn + (pass eq 1) * (tried - 1)
  let changes[pass] = 0
  let nearest[pass] = 1e9
  let index = first
  while index <= last
    if sweep_decision[index] ne sweep_decision[index - 1]
      let changes[pass] = changes[pass] + 1
      let middle = (sweep_level[index] + sweep_level[index - 1]) / 2
      if abs(middle) < abs(nearest[pass])
        let nearest[pass] = middle
      end
    end
    let index = index + 1
  end
  if changes[pass] = 0
    echo "Error: comparator sweep: the decision never changes in pass $&pass"
    quit 1
  end
  let pass = pass + 1
end

let crossings = (changes[0] ge changes[1]) * changes[0] + (changes[0] lt changes[1]) * changes[1]
let threshold = (nearest[0] + nearest[1]) / 2
let hysteresis = nearest[0] - nearest[1]
