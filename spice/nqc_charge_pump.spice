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
XCR0 vrep vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCR1 vrep vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* down bias: diode at 1/8 carries the reference current, the amplifier trims it
XMPN vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMNN vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74

* matching amplifier: sets vbn so that the replica node sits at vctrl
* the diode keeps vbn a low-impedance node, so the replica node's cap is the dominant pole
* the nmos pair is folded through pmos mirrors because vbn lies below its source at high vctrl
XMT2P tail2p ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMA2P da2 vrep tail2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2P vbn vctrl tail2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 da2 da2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 vbn da2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2N tail2n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2N fa vctrl tail2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2N fb vrep tail2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFA fa fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGA da2 fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB fb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGB vbn fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica buffer: idle node follows vctrl, nmos and pmos pairs in parallel
XMT3P tail3p ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3P da3 vctrl tail3p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3P idle idle tail3p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC3 da3 da3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 idle da3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3N tail3n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3N db3 vctrl tail3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3N idle idle tail3n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF3 db3 db3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG3 idle db3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCI idle vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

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
