* one step of the lock span search from a state given by the deck that includes this one
Rdummy rail 0 1k
Vdummy rail 0 1

.control
.include ../../benches/divider_span.ctl
let lock_low = lo
let lock_high = hi
echo "fin = $&fin"
echo "dir = $&dir"
echo "n = $&n"
echo "attempt = $&attempt"
echo "tried = $&tried"
echo "done = $&done"
echo "lock_low = $&lock_low"
echo "lock_high = $&lock_high"
quit 0
.endc
