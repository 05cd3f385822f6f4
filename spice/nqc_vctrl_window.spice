.subckt nqc_vctrl_window vdd vss ib vctrl wide vc_low vc_high

* bias, 20 uA in, 10 uA per comparator tail
XMPB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT1 tail_l ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPM nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 tail_h nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold dividers, about 10 uA each
* wide is set once locked and moves the thresholds out to 0.4 and 1.4 V, so that
* drift after lock is not taken for a loss of lock
XMWB wide_b wide vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWC wide_b wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 1.3 V tap, the switched 10k drops it to 1.27 V once vc_high is set
XRH0 vdd thw vss sky130_fd_pr__res_high_po w=0.35 l=13.2
XMWH thw wide_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRH1 thw th vss sky130_fd_pr__res_high_po w=0.35 l=39.8
XRH2 th thm vss sky130_fd_pr__res_high_po w=0.35 l=129
XRH3 thm vss vss sky130_fd_pr__res_high_po w=0.35 l=10.5
XMSH thm vc_high vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 V tap, the switched 10k lifts it to 0.53 V once vc_low is set
XRL1 vdd tlm vss sky130_fd_pr__res_high_po w=0.35 l=10.5
XRL2 tlm tl vss sky130_fd_pr__res_high_po w=0.35 l=129
XRL3 tl tlw vss sky130_fd_pr__res_high_po w=0.35 l=39.9
XRL4 tlw vss vss sky130_fd_pr__res_high_po w=0.35 l=13.1
XMWL tlw wide vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSL tlm vc_low_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high comparator, nmos pair for the 1.3 V common mode
XMH1 oh_m vctrl tail_h vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2 oh th tail_h vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH3 oh_m oh_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH4 oh oh_m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* oh rises as vctrl passes th
XMH5 vc_high_b oh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH6 vc_high_b oh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH7 vc_high vc_high_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH8 vc_high vc_high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* low comparator, pmos pair for the 0.5 V common mode
XML1 ol_m vctrl tail_l vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 ol tl tail_l vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3 ol_m ol_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4 ol ol_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ol falls as vctrl falls below tl
XML5 vc_low ol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6 vc_low ol vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML7 vc_low_b vc_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML8 vc_low_b vc_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends nqc_vctrl_window
