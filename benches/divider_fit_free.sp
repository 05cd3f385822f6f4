divider fit, free-running frequency of the pair
.include header.spice
.include cells.spice
.param coarse=8
.param fine=32
.param stop=40n
.include divider_fit_pair.cir

Rinj_i inj_i 0 100
Rinj_q inj_q 0 100

.csparam stop={stop}
.ic v(i_p)={vdd+0.005} v(i_n)={vdd-0.005} v(q_p)={vdd+0.005} v(q_n)={vdd-0.005}
.options method=trap noopiter gminsteps=0

.control
save v(i_p) v(i_n) v(q_p) v(q_n)
tran 5p $&stop 0 5p
rusage tranpoints
.include divider_frequency.ctl
echo "free_i = $&fr"
echo "free_q = $&frq"
.endc
.end
