prescaler on ref, latency of the logic clock

Vdd vdd 0 {vdd}

* 125 mhz reference, 50 ps edges through 50 ohm as in the loop decks
Vref ref_src 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rref ref_src ref 50

Xprescaler vdd 0 ref clk nqc_prescaler

* clock root of nqc_control, the detector's clk input and wire, as fb4's load in the tspc bench
Cclk clk 0 20f

.options method=trap
.tran 5p 100n 0 5p

.control
run
rusage tranpoints

let vhalf = v(vdd)[0]/2
set vth = "$&vhalf"

* clk rises after ref's falling edge, so its latency is taken from the ref rise before it
let tclk2 = 0
let tclk3 = 0
let tref = 0
meas tran tclk2 when v(clk)=$vth rise=2 > /dev/null
meas tran tclk3 when v(clk)=$vth rise=3 > /dev/null
meas tran tref when v(ref)=$vth rise=last to=$&tclk2 > /dev/null
let latency_ns = (tclk2 - tref)/1n
let ratio = (tclk3 - tclk2)/8n
echo "latency_ns = $&latency_ns"
echo "ratio = $&ratio"
.endc
.end
