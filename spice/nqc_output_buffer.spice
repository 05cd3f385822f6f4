.subckt nqc_output_buffer vdd vss ib in_p in_n sel out

* bias, 20 uA reference mirrored 2:1 then 15:1 to a 600 uA tail
* the pmos mirror is long for matching; the tail stays at l = 1 because its drain capacitance
* takes the tank's 4 GHz common mode through the pair into the loads
XMbp ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmp nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* sel inverter
XMsn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail steering, no wider than the drop needs, for the same reason as the tail
XMwa srca selb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwb srcb sel tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* straight pair (sel = 0) and crossed pair (sel = 1)
* gates sit at vdd and swing above it, so the pairs take the tank nodes directly
* the divider pair is centred on this gate load, so keep w and l
XMa1 cml_n in_p srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa2 cml_p in_n srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb1 cml_p in_p srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2 cml_n in_n srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loads, 1.68 kOhm for 1.0 V a side
* the low resistance keeps cml_p fast against the large coupling capacitor; a slow cml_p
* turns the pair's offset into edge delay instead of a level that the coupling removes
XRp vdd cml_p vss sky130_fd_pr__res_high_po w=1.41 l=6.1
XRn vdd cml_n vss sky130_fd_pr__res_high_po w=1.41 l=6.1

* ac coupling, 400 fF against about 35 fF of inverter gate
XCc cml_p g1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* wire estimate
Cwg1 g1 vss 3f

* first inverter held at its own trip point by a 40 kOhm feedback resistor
* its edges follow the slow input, so their timing moves with the drive of each device;
* both are wide for matching, the nmos most because the kit's short narrow nmos matches worst
XRf x1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XM1n x1 g1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1p x1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.8 l=0.15 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76

* taper, fanout under 2 after the first inverter
* the p/n ratios are set for equal rise and fall delay, not equal trip points
* the second pmos is narrow because the strong first nmos speeds the falling edge of x1
XM2n x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
XM2p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XM3n x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM3p x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=2 ad=3.045 as=6.09 pd=21.58 ps=43.16

* output driver for 160 fF
XM4n out x3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4p out x3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* wire estimate
Cwout out vss 10f
.ends nqc_output_buffer
