* sweep_level and sweep_decision come from the deck that includes this one
Rdummy rail 0 1k
Vdummy rail 0 1

.control
.include ../../benches/comparator_sweep.ctl
echo "crossings = $&crossings"
echo "threshold = $&threshold"
echo "hysteresis = $&hysteresis"
quit 0
.endc
