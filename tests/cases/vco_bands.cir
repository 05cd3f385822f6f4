* band curves flow, fhigh and fgain come from the deck that includes this one
Rdummy rail 0 1k
Vdummy rail 0 1

.control
.include ../../benches/vco_bands.ctl
echo "fmin = $&fmin"
echo "fmax = $&fmax"
echo "overlap = $&overlap"
echo "stepmax = $&stepmax"
echo "kvco = $&kvco"
echo "f8 = $&f8"
quit 0
.endc
