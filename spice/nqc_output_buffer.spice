.subckt nqc_output_buffer vdd vss ib in_p in_n sel out

* bias, 20 uA reference mirrored 2:1 then 5:1 to a 200 uA tail
XMbp ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMmp nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* sel inverter
XMsn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail steering, wide for a small drop because the pair sources sit near 1.0 V
XMwa srca selb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMwb srcb sel tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* straight pair (sel = 0) and crossed pair (sel = 1)
* gates sit at vdd and swing above it, so the pairs take the tank nodes directly
XMa1 cml_n in_p srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa2 cml_p in_n srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb1 cml_p in_p srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2 cml_n in_n srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loads, about 3.3 kOhm for 0.6 V a side
XRp vdd cml_p vss sky130_fd_pr__res_high_po w=0.69 l=6
XRn vdd cml_n vss sky130_fd_pr__res_high_po w=0.69 l=6

* ac coupling, 130 fF against about 5 fF of inverter gate
XCc cml_p g1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* wire estimate
Cwg1 g1 vss 3f

* first inverter held at its own trip point by a 40 kOhm feedback resistor
XRf x1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XM1n x1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM1p x1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18

* taper, fanout about 3
* the p/n ratios are set for equal rise and fall delay, not equal trip points
XM2n x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2p x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XM3n x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM3p x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 nf=2 ad=1.523 as=3.045 pd=11.08 ps=22.16

* output driver for 160 fF
XM4n out x3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM4p out x3 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* wire estimate
Cwout out vss 10f
.ends nqc_output_buffer
