* divider pair at the band code with its coils and buffer inputs, shared by the divider_fit decks
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Ven en 0 {vdd}
Ibias ib 0 20u
Ibuf0 ib_buf0 0 20u
Ibuf1 ib_buf1 0 20u
Ibuf2 ib_buf2 0 20u
Ibuf3 ib_buf3 0 20u

.param b9={floor(coarse/8)}
.param b8={floor(coarse/4)-2*floor(coarse/8)}
.param b7={floor(coarse/2)-2*floor(coarse/4)}
.param b6={coarse-2*floor(coarse/2)}
.param b5={floor(fine/32)}
.param b4={floor(fine/16)-2*floor(fine/32)}
.param b3={floor(fine/8)-2*floor(fine/16)}
.param b2={floor(fine/4)-2*floor(fine/8)}
.param b1={floor(fine/2)-2*floor(fine/4)}
.param b0={fine-2*floor(fine/2)}
Vt9 t9 0 {vdd*b9}
Vt8 t8 0 {vdd*b8}
Vt7 t7 0 {vdd*b7}
Vt6 t6 0 {vdd*b6}
Vt5 t5 0 {vdd*b5}
Vt4 t4 0 {vdd*b4}
Vt3 t3 0 {vdd*b3}
Vt2 t2 0 {vdd*b2}
Vt1 t1 0 {vdd*b1}
Vt0 t0 0 {vdd*b0}

Xpair vdd 0 en ib inj_i inj_q t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Cw_i_p i_p 0 5f
Cw_i_n i_n 0 5f
Cw_q_p q_p 0 5f
Cw_q_n q_n 0 5f

* the divider bench's stand-in for each output buffer: nqc_output_buffer's input stage and
* the first inverter's gate
.subckt divider_buffer_input vdd vss ib in_p in_n sel
XMbp ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmp nbias ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMsn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwa srca selb tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwb srcb sel tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMa1 cml_n in_p srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa2 cml_p in_n srca vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb1 cml_p in_p srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb2 cml_n in_n srcb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRp vdd cml_p vss sky130_fd_pr__res_high_po w=1.41 l=6.1
XRn vdd cml_n vss sky130_fd_pr__res_high_po w=1.41 l=6.1
XCc cml_p g1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Cwg1 g1 vss 3f
Cgate g1 vss 35f
Rgate g1 vss 1meg
.ends divider_buffer_input
Xbuffer_i vdd_buffer 0 ib_buf0 i_p i_n 0 divider_buffer_input
Xbuffer_ib vdd_buffer 0 ib_buf1 i_n i_p 0 divider_buffer_input
Xbuffer_q vdd_buffer 0 ib_buf2 q_p q_n 0 divider_buffer_input
Xbuffer_qb vdd_buffer 0 ib_buf3 q_n q_p 0 divider_buffer_input
