* fmap, fin and tried come from the deck that includes this one
Rdummy rail 0 1k
Vdummy rail 0 1

.control
let coarse = -1
.include ../../benches/divider_coarse.ctl
echo "coarse = $&coarse"
quit 0
.endc
