* charge, supply and bench_load come from the deck that includes this one
Rdummy rail 0 1k
Vdummy rail 0 1

.control
.include ../../benches/detector_load.ctl
echo "input_load_ff = $&input_load_ff"
echo "input_load_least_ff = $&input_load_least_ff"
quit 0
.endc
