.subckt nqc_vco vdd vss en ib vctrl band3 band2 band1 band0 tank_p tank_n

* tail mirror
* diode for the 20 uA reference
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:300 tail. It runs near the edge of saturation with the stack below it, so the current
* follows the mirror gate but not its ratio exactly (4.3 mA at tt).
XMT tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.3 nf=120 ad=348 as=348 pd=2469.6 ps=2469.6
* en low pulls the mirror gate to vdd and shuts the tail off
XME ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pairs
* low-vt on both sides to leave the tail some headroom at 1.71 V
XMP1 tank_p tank_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=34.8 as=34.8 pd=251.6 ps=251.6
XMP2 tank_n tank_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=20 ad=34.8 as=34.8 pd=251.6 ps=251.6
XMN1 tank_p tank_n vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
XMN2 tank_n tank_p vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96

* varactor bias taps
* taps at 0.37, 0.60 and 0.94 of vdd, about 30 uA
XRD0 vss vbias0 vss sky130_fd_pr__res_high_po w=0.35 l=23.69
XRD1 vbias0 vbias1 vss sky130_fd_pr__res_high_po w=0.35 l=15.08
XRD2 vbias1 vbias2 vss sky130_fd_pr__res_high_po w=0.35 l=22.29
XRD3 vbias2 vdd vss sky130_fd_pr__res_high_po w=0.35 l=3.55

* varactor segment 0, low tap
* each segment's gates sit on their own tap behind a coupling cap about three times the
* segment's varactor maximum. Fingers stay 8 um wide because the kit's gate resistance grows
* with finger width, and a wider finger falls below a Q of 5. The 15 kOhm returns settle a
* segment in about 4 ns and load the tank lightly.
XCV0P tank_p gate0p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XV0P0 gate0p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV0P1 gate0p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV0P2 gate0p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV0P3 gate0p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XRV0P gate0p vbias0 vss sky130_fd_pr__res_high_po w=0.35 l=16.15
XCV0N tank_n gate0n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XV0N0 gate0n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV0N1 gate0n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV0N2 gate0n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV0N3 gate0n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XRV0N gate0n vbias0 vss sky130_fd_pr__res_high_po w=0.35 l=16.15

* varactor segment 1, middle tap
XCV1P tank_p gate1p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XV1P0 gate1p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV1P1 gate1p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV1P2 gate1p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV1P3 gate1p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XRV1P gate1p vbias1 vss sky130_fd_pr__res_high_po w=0.35 l=16.15
XCV1N tank_n gate1n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XV1N0 gate1n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV1N1 gate1n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV1N2 gate1n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV1N3 gate1n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XRV1N gate1n vbias1 vss sky130_fd_pr__res_high_po w=0.35 l=16.15

* varactor segment 2, high tap
XCV2P tank_p gate2p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XV2P0 gate2p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2P1 gate2p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2P2 gate2p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2P3 gate2p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2P4 gate2p vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XRV2P gate2p vbias2 vss sky130_fd_pr__res_high_po w=0.35 l=16.15
XCV2N tank_n gate2n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XV2N0 gate2n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2N1 gate2n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2N2 gate2n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2N3 gate2n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XV2N4 gate2n vctrl vss sky130_fd_pr__cap_var_lvt w=8 l=0.25
XRV2N gate2n vbias2 vss sky130_fd_pr__res_high_po w=0.35 l=16.15

* fixed tank capacitance, sets band 8 at vctrl 0.9 V near 4.0 GHz with the drawn divider
* pair's injection input (about 85 fF a tank node in oscillation, after the pair was redrawn
* with inj from its top edge) on the tank
XCFP tank_p vss sky130_fd_pr__cap_mim_m3_1 w=14.86 l=14.86
XCFN tank_n vss sky130_fd_pr__cap_mim_m3_1 w=14.86 l=14.86
* wire estimate
CwP tank_p vss 30f
* wire estimate
CwN tank_n vss 30f

* band bits
* binary in (w + 0.147)^2, since the kit widens each MIM side by 0.147 um. The switch is
* differential, so each side sees half its resistance. Off, both plates return to vdd
* through 20 kOhm, so the switch junctions stay reverse biased at full swing.
* band bit 3
XMI3 band_b3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ3 band_b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB3P tank_p bankp3 sky130_fd_pr__cap_mim_m3_1 w=9.83 l=9.83
XCB3N tank_n bankn3 sky130_fd_pr__cap_mim_m3_1 w=9.83 l=9.83
XMS3 bankp3 band3 bankn3 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRB3P bankp3 band_b3 vss sky130_fd_pr__res_high_po w=0.35 l=21.54
XRB3N bankn3 band_b3 vss sky130_fd_pr__res_high_po w=0.35 l=21.54

* band bit 2
XMI2 band_b2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ2 band_b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB2P tank_p bankp2 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XCB2N tank_n bankn2 sky130_fd_pr__cap_mim_m3_1 w=6.91 l=6.91
XMS2 bankp2 band2 bankn2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XRB2P bankp2 band_b2 vss sky130_fd_pr__res_high_po w=0.35 l=21.54
XRB2N bankn2 band_b2 vss sky130_fd_pr__res_high_po w=0.35 l=21.54

* band bit 1
XMI1 band_b1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ1 band_b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB1P tank_p bankp1 sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
XCB1N tank_n bankn1 sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
XMS1 bankp1 band1 bankn1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XRB1P bankp1 band_b1 vss sky130_fd_pr__res_high_po w=0.35 l=21.54
XRB1N bankn1 band_b1 vss sky130_fd_pr__res_high_po w=0.35 l=21.54

* band bit 0
XMI0 band_b0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMJ0 band_b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCB0P tank_p bankp0 sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38
XCB0N tank_n bankn0 sky130_fd_pr__cap_mim_m3_1 w=3.38 l=3.38
XMS0 bankp0 band0 bankn0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB0P bankp0 band_b0 vss sky130_fd_pr__res_high_po w=0.35 l=21.54
XRB0N bankn0 band_b0 vss sky130_fd_pr__res_high_po w=0.35 l=21.54

.ends nqc_vco
