* vco tank stand-in with tank_n left out, measured by the script that check names (1 frequency, 2 swing)
.csparam check={check}
Vp tank_p 0 sin(0.75 0.3 4g)
Vo other 0 0.75
Ro other 0 1k

.control
let swing = 10
tran 5p 20n 0 5p
if check = 1
.include ../../benches/vco_frequency.ctl
echo "first_ghz = $&fosc"
end
if check = 2
.include ../../benches/vco_swing.ctl
echo "first_swing = $&swing"
end
.endc
