* reach and stair_step come from the deck that includes this one
Rdummy rail 0 1k
Vdummy rail 0 1

.control
.include ../../benches/divider_reach.ctl
echo "sustained_low = $&sustained_low"
echo "sustained_high = $&sustained_high"
echo "unheld = $&unheld"
quit 0
.endc
