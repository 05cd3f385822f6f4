* series r and c1 with c2 in shunt; zero near 440 khz, pole near 9 mhz
.subckt nqc_loop_filter vctrl vss
* 13.2 kohm, matched in kind and width to the pump's replica resistor
XR1 vctrl nz vss sky130_fd_pr__res_high_po w=1.41 l=56.0
* c1 = 15 x 1.83 pF = 27.4 pF
XC1_0 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_2 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_3 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_4 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_5 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_6 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_7 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_8 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_9 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_10 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_11 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_12 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_13 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC1_14 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* c2 = c1 / 20
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26.5
.ends nqc_loop_filter
