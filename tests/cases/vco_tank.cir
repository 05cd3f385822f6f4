* vco tank stand-in with antiphase sines on tank_p and tank_n, in two runs with their own amplitudes
.csparam stop={stop}
.csparam cm={cm}
.csparam freq={freq}
.csparam phase={phase}
.csparam second_p={second_p}
.csparam second_n={second_n}

Vp tank_p 0 sin({cm} {first_p} {freq} 0 0 {phase})
Vn tank_n 0 sin({cm} {first_n} {freq} 0 0 {phase + 180})

.control
let swing = 10
tran 5p $&stop 0 5p
.include ../../benches/vco_frequency.ctl
.include ../../benches/vco_swing.ctl
echo "first_ghz = $&fosc"
echo "first_swing = $&swing"

let antiphase = phase + 180
alter @vp[sin] = [ $&cm $&second_p $&freq 0 0 $&phase ]
alter @vn[sin] = [ $&cm $&second_n $&freq 0 0 $&antiphase ]
tran 5p $&stop 0 5p
.include ../../benches/vco_frequency.ctl
.include ../../benches/vco_swing.ctl
echo "second_ghz = $&fosc"
echo "least_swing = $&swing"
.endc
