* null_level, below_level, above_level, step and threshold come from the deck that includes this one
Rdummy rail 0 1k
Vdummy rail 0 1

.control
.include ../../benches/detector_null.ctl
let gain0 = gain[0]
let gain1 = gain[1]
echo "gain0 = $&gain0"
echo "gain1 = $&gain1"
echo "pass_error0 = $&pass_error0"
echo "pass_error1 = $&pass_error1"
echo "null_error = $&null_error"
echo "null_error_deg = $&null_error_deg"
echo "pass_error_deg = $&pass_error_deg"
quit 0
.endc
