* input capacitance of the four clock ports, largest and smallest over both chop states
* charge holds the charge in fC that each source delivered over one rising edge, supply the
* swing in V and bench_load the bench's own capacitance on each port in fF

* input check
let given = 0
let given = (length(charge) ge 2) * (length(supply) eq 1) * (length(bench_load) eq 1)
if given = 0
  echo "Error: detector load: charge needs two or more entries and supply and bench_load one each"
  quit 1
end
let given = supply gt 0
if given = 0
  echo "Error: detector load: supply must be positive"
  quit 1
end

let load = charge/supply - bench_load
let given = 0
let given = vecmin(load) gt 0
if given = 0
  echo "Error: detector load: a port took less charge than the bench's own load"
  quit 1
end
let input_load_ff = vecmax(load)
let input_load_least_ff = vecmin(load)
