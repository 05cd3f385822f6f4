* current-steering charge pump, icp = vdd / (2 r_rep) x 8
.subckt nqc_charge_pump vdd vss ib en hold up up_b dn dn_b vctrl

* bias from the 20 ua sink at ib
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPF nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference: vdd / 2 from two equal resistors
XRT vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=50
XRB vref vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* v-to-i loop forces vref across r_rep, so icp x r_filter = 8 x vdd/2 x 13.2k / 17.7k
XMT1 tail1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA1 da1 vrep1 tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 vbp vref tail1 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC1 da1 da1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 vbp da1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREF vrep1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
* same width and kind as the filter resistor so the ratio holds over corners
XRREP vrep1 vss vss sky130_fd_pr__res_high_po w=1.41 l=75.3

* main up source and down sink, 8x the reference branch
XMUP pu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=40 ad=116 as=116 pd=823.2 ps=823.2
XMDN nd vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=2 nf=24 ad=69.6 as=69.6 pd=493.9 ps=493.9

* steering switches
XSUO vctrl gupo pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSUI idle gupi pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSDO vctrl gdno nd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSDI idle gdni nd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* replica branch at 1/8, switches held on
XRUP pr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
XRSU vrep vss pr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSD vrep vdd nr vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
XRDN nr vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* about 50 kohm, which sets the trim loop's gain. it returns to vctrl rather than idle, because idle
* rails while one branch is steered alone for longer than the buffer can hold (the bench's dc rows)
XRPIN vrep vctrl vss sky130_fd_pr__res_high_po w=0.35 l=50

* down bias: diode at 1/8 fed by 45 ua plus a trim current of 1.2 to 8 ua over corners and vctrl
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=2 nf=5 ad=13.05 as=13.05 pd=92.9 ps=92.9
XMNN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* the source resistor keeps the trim transconductance near 10 us, so the loop stays slow over corners
XRTS vdd vts vss sky130_fd_pr__res_high_po w=0.35 l=50
XMTR vbn vtrim vts vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matching trim, integrating vrep - vctrl on vtrim with its unity gain at 9 to 130 khz
* it must stay far below the pll bandwidth, because a fast trim moves the down current whenever
* vctrl moves and the imbalance reaches vctrl through idle
* tails of about 0.25 ua and long pairs keep the transconductance low, and mirrors at l = 8 keep
* its offset under 1 mv, which appears as a leak of offset / 50 kohm into vctrl
XMT2P tail2p ib vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2P da2 vctrl tail2p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P vtrim vrep tail2p vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2 da2 da2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 vtrim da2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2N tail2n nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA2N fa vrep tail2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N fb vctrl tail2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFA fa fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGA da2 fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFB fb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGB vtrim fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5.5 pf to vdd, so vtrim follows supply steps at the trim gate
XCT0 vtrim vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT1 vtrim vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT2 vtrim vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica buffer: idle follows vctrl, symmetric ota with both pairs and 4x output mirrors
* 80 ua each way at mid-range and up to 160 ua, well above the few ua of static imbalance, so it
* restores the charge that a lone up or down pulse takes from idle within a reference period
XMT3P tail3p ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3P gn vctrl tail3p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMB3P nb idle tail3p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMT3N tail3n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3N gp vctrl tail3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3N pd idle tail3n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* crossing mirrors at l = 2, since their drains sit far from their diodes
XMNB3 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNM3 gp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD3 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPM3 gn pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output mirrors at l = 1 for a few mv of systematic offset; longer would cost phase margin
XMGP3 gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMGN3 gn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOP idle gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
XMON idle gn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* 3.7 pf holds the dip from a 300 ps lone pulse near 30 mv
XCI0 idle vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCI1 idle vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* enable: off = not en or hold
XIH1 hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIH2 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 off en x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO2 x1 hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO3 off en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO4 off hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIO1 on off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIO2 on off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive: nand gives the low-active gates, nor the high-active ones
XUA1 gupo up xu1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUA2 xu1 on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUA3 gupo up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUA4 gupo on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUB1 gupi up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB2 gupi off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUB3 gupi up_b xu2 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XUB4 xu2 off vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA1 gdno dn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA2 gdno off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA3 gdno dn_b xd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA4 xd1 off vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB1 gdni dn xd2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB2 xd2 on vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB3 gdni dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDB4 gdni on vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold preset: gated mid-supply divider and a transmission gate onto vctrl
XRH1 vdd mid vss sky130_fd_pr__res_high_po w=0.35 l=20
XRH2 mid foot vss sky130_fd_pr__res_high_po w=0.35 l=20
XHF foot hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHN vctrl hold mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHP vctrl hold_b mid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

Cwpu pu vss 20f $ wire estimate
Cwnd nd vss 20f $ wire estimate
Cwvc vctrl vss 30f $ wire estimate
.ends nqc_charge_pump
