* tspc release stand-in: rst high from 2 ns and falling through mid-swing at 10 ns,
* fb at {held} until the release and then rising {first}, {count} and {count} + {third} after the release
* A second run takes {first2}, {count2} and {third2}, so that the worst of two can be
* checked in both orders.
.csparam stop={stop}
.csparam first2={first2}
.csparam count2={count2}
.csparam third2={third2}

Vrst rst 0 pwl(0 0 2n 0 2.1n 1.8 9.95n 1.8 10.05n 0)
Vfb fb 0 pwl(0 {held} 9.98n {held} 10n 0 {10n+first-10p} 0 {10n+first+10p} 1.8 {10n+first+1n} 1.8 {10n+first+1.02n} 0
+ {10n+count-10p} 0 {10n+count+10p} 1.8 {10n+count+1n} 1.8 {10n+count+1.02n} 0
+ {10n+count+third-10p} 0 {10n+count+third+10p} 1.8 {10n+count+third+1n} 1.8 {10n+count+third+1.02n} 0)

.control
set vth = 0.9
set inperiod = 500e-12
set first_max = 0
set count_max = 0
set count_min = 1
set ratio_worst = 16
set fb_reset = 0
tran 5p $&stop 0 5p
.include ../../benches/tspc_release.ctl
alterparam first = $&first2
alterparam count = $&count2
alterparam third = $&third2
reset
tran 5p $&stop 0 5p
.include ../../benches/tspc_release.ctl
let first_ns = $first_max/1n
let count_ns = $count_max/1n
let count_min_ns = $count_min/1n
echo "first_ns = $&first_ns"
echo "count_ns = $&count_ns"
echo "count_min_ns = $&count_min_ns"
echo "ratio = $ratio_worst"
echo "held = $fb_reset"
.endc
