nqc_vco band sweep, range, overlap, gain and swing

.options method=trap
.csparam vsup={vdd}

Vdd vdd 0 {vdd}
.param ibias=20u
Iib ib 0 {ibias}
Ven ensrc 0 {vdd}
Ren ensrc en 1k

* band code, static levels set by the sweep below
Vb3 b3src 0 0
Vb2 b2src 0 0
Vb1 b1src 0 0
Vb0 b0src 0 0
Rb3 b3src band3 1k
Rb2 b2src band2 1k
Rb1 b1src band1 1k
Rb0 b0src band0 1k

* control voltage through the loop filter's shunt capacitor
Vc vcsrc 0 0.9
Rc vcsrc vctrl 1k
XC2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26.5

XV vdd 0 en ib vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil tank_p tank_n nqc_coil l=2n q=10 f=4g

* divider injection inputs, about 85 fF each as the drawn pair's in oscillation at 4 GHz
XLI tank_p 0 sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19
XLQ tank_n 0 sky130_fd_pr__cap_mim_m3_1 w=6.19 l=6.19

* a 0.2 V differential kick around the tank common mode (about 0.75 V) starts each run
.ic v(tank_p)=0.8 v(tank_n)=0.6

.control
set noaskquit
let flow = vector(16)
let fhigh = vector(16)
let vlow = 0.4
let vhigh = 1.4
let swing = 10
let idd = 0

* each run settles 8 ns, then counts 40 periods of the difference
let band = 0
while band < 16
  let bit3 = band ge 8
  let bit2 = (band - 8*bit3) ge 4
  let bit1 = (band - 8*bit3 - 4*bit2) ge 2
  let bit0 = band - 8*bit3 - 4*bit2 - 2*bit1
  alter vb3 dc = bit3*vsup
  alter vb2 dc = bit2*vsup
  alter vb1 dc = bit1*vsup
  alter vb0 dc = bit0*vsup
  let side = 0
  while side < 2
    if side = 0
      alter vc dc = vlow
    else
      alter vc dc = vhigh
    end
    tran 5p 20n 0 5p
    .include vco_frequency.ctl
    .include vco_swing.ctl
    if side = 0
      let flow[band] = fosc
    else
      let fhigh[band] = fosc
    end
    destroy all
    let side = side + 1
  end
  let band = band + 1
end

* gain and supply current at the lock point, band 8
alter vb3 dc = vsup
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
let fgain = vector(3)
let point = 0
while point < 3
  alter vc dc = 0.8 + 0.1*point
  tran 5p 20n 0 5p
  .include vco_frequency.ctl
  let fgain[point] = fosc
  if point = 1
    meas tran isupply avg i(vdd) from=10n to=20n > /dev/null
    let idd = -1000*isupply
  end
  destroy all
  let point = point + 1
end

.include vco_bands.ctl

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_pct = $&overlap"
let stepmhz = 1000*stepmax
echo "step_max_mhz = $&stepmhz"
echo "kvco_mhz_per_v = $&kvco"
echo "f_band8_ghz = $&f8"
echo "swing_min_v = $&swing"
echo "idd_ma = $&idd"
print flow fhigh
.endc
.end
