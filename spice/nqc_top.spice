.subckt nqc_top vdd vss ref en hold fb_rst chop iq_swap wide band3 band2 band1 band0
+ trim_i9 trim_i8 trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q9 trim_q8 trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ ck_i ck_ib ck_q ck_qb fb fb4 clk vctrl vc_low vc_high qerr order

Xbias vdd vss en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

* hold and fb_rst leave the logic 5.3 to 6.9 ns after a ref edge (flow bench) and
* reach the pump and the feedback divider on the next one
Xretimer vdd vss en ref hold fb_rst hold_retimed fb_rst_retimed nqc_release_retimer
* wire estimate
Cw_hold_retimed hold_retimed vss 5f
Cw_fb_rst_retimed fb_rst_retimed vss 5f

* phase loop
Xpfd vdd vss ref fb up up_b dn dn_b nqc_pfd
Xpump vdd vss ib_cp en hold_retimed up up_b dn dn_b vctrl nqc_charge_pump
Xfilter vctrl vss nqc_loop_filter
Xwindow vdd vss ib_win vctrl wide vc_low vc_high nqc_vctrl_window

* oscillator and tank coil
Xvco vdd vss en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g
* wire estimate
Cw_tank_p tank_p vss 8f
Cw_tank_n tank_n vss 8f

* quadrature dividers, tank_p injects divider i and tank_n divider q
Xdividers vdd vss en ib_div tank_p tank_n
+ trim_i9 trim_i8 trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0
+ trim_q9 trim_q8 trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0
+ i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
* wire estimate
Cw_i_p i_p vss 5f
Cw_i_n i_n vss 5f
Cw_q_p q_p vss 5f
Cw_q_n q_n vss 5f

* output buffers, iq_swap flips the q pair
Xbuffer_i vdd vss ib_buf0 i_p i_n vss ck_i nqc_output_buffer
Xbuffer_ib vdd vss ib_buf1 i_n i_p vss ck_ib nqc_output_buffer
Xbuffer_q vdd vss ib_buf2 q_p q_n iq_swap ck_q nqc_output_buffer
Xbuffer_qb vdd vss ib_buf3 q_n q_p iq_swap ck_qb nqc_output_buffer

* feedback divider with equal dummies on the other outputs
Xfeedback vdd vss fb_rst_retimed ck_i fb nqc_feedback_divider
Xdummy_ib vdd vss ck_ib nqc_divider_dummy
Xdummy_q vdd vss ck_q nqc_divider_dummy
Xdummy_qb vdd vss ck_qb nqc_divider_dummy

* logic clock and count clock
Xprescaler_fb vdd vss fb fb4 nqc_prescaler
Xprescaler_ref vdd vss ref clk nqc_prescaler

Xdetector vdd vss ib_det clk chop ck_i ck_ib ck_q ck_qb qerr order nqc_quadrature_detector
* wire estimate
Cw_ck_i ck_i vss 10f
Cw_ck_ib ck_ib vss 10f
Cw_ck_q ck_q vss 10f
Cw_ck_qb ck_qb vss 10f
.ends nqc_top
