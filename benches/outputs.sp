nilquadclock outputs bench, the four clocks with the vco, divider pair, buffers and detector
* benches/outputs.py links header.spice and cells.spice into the run folder, sets the .param
* values, keeps only the save list of the control block and drives one ngspice process with
* tran, alter and alterparam. Run alone, the deck gives the untrimmed clocks at fine code 32.
.include header.spice
.include cells.spice

.param band=8
.param vctrl=0.9
.param fine_i=32
.param fine_q=32
.param iq_swap=0
.param vco_on=1
.param divider_on=1
.param pull=0
.param force=0
.param force_cm=0.9
.param force_difference=0
.param chopping=0
.param chop_delay=8n
.param chop_half=8n
.param stop=24n
.param max_step=5p

.func bit(code, n) {floor(code/2**n)-2*floor(code/2**(n+1))}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vvco_en vco_en_src 0 {vdd*vco_on}
Rvco_en vco_en_src vco_en 1k
Vdiv_en div_en_src 0 {vdd*divider_on}
Rdiv_en div_en_src div_en 1k

* bias, one ammeter per buffer line
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias
Vib_buf0 ib_buf0 ib_buf_i 0
Vib_buf1 ib_buf1 ib_buf_ib 0
Vib_buf2 ib_buf2 ib_buf_q 0
Vib_buf3 ib_buf3 ib_buf_qb 0
Rcp_load vdd ib_cp 20k
Rwin_load vdd ib_win 20k

* band and coarse trims share the code, static through 1k
Vb3 b3_src 0 {vdd*bit(band,3)}
Vb2 b2_src 0 {vdd*bit(band,2)}
Vb1 b1_src 0 {vdd*bit(band,1)}
Vb0 b0_src 0 {vdd*bit(band,0)}
Rb3 b3_src band3 1k
Rb2 b2_src band2 1k
Rb1 b1_src band1 1k
Rb0 b0_src band0 1k

* divider i's fine code as a current into 1k and 100 fF, the source's Norton equivalent.
* The bench steps these currents between stops, and a stepped voltage source there
* stalls the transient on the discontinuity.
Ifi5 0 fine_i5 {vdd*bit(fine_i,5)/1k}
Ifi4 0 fine_i4 {vdd*bit(fine_i,4)/1k}
Ifi3 0 fine_i3 {vdd*bit(fine_i,3)/1k}
Ifi2 0 fine_i2 {vdd*bit(fine_i,2)/1k}
Ifi1 0 fine_i1 {vdd*bit(fine_i,1)/1k}
Ifi0 0 fine_i0 {vdd*bit(fine_i,0)/1k}
Rfi5 fine_i5 0 1k
Rfi4 fine_i4 0 1k
Rfi3 fine_i3 0 1k
Rfi2 fine_i2 0 1k
Rfi1 fine_i1 0 1k
Rfi0 fine_i0 0 1k
Cfi5 fine_i5 0 100f
Cfi4 fine_i4 0 100f
Cfi3 fine_i3 0 100f
Cfi2 fine_i2 0 100f
Cfi1 fine_i1 0 100f
Cfi0 fine_i0 0 100f

* divider q's fine code
Vfq5 fq5_src 0 {vdd*bit(fine_q,5)}
Vfq4 fq4_src 0 {vdd*bit(fine_q,4)}
Vfq3 fq3_src 0 {vdd*bit(fine_q,3)}
Vfq2 fq2_src 0 {vdd*bit(fine_q,2)}
Vfq1 fq1_src 0 {vdd*bit(fine_q,1)}
Vfq0 fq0_src 0 {vdd*bit(fine_q,0)}
Rfq5 fq5_src fine_q5 1k
Rfq4 fq4_src fine_q4 1k
Rfq3 fq3_src fine_q3 1k
Rfq2 fq2_src fine_q2 1k
Rfq1 fq1_src fine_q1 1k
Rfq0 fq0_src fine_q0 1k

Iiq_swap 0 iq_swap {vdd*iq_swap/1k}
Riq_swap iq_swap 0 1k
Ciq_swap iq_swap 0 100f

* vctrl held through 1 ohm
Vc vc_src 0 {vctrl}
Rc vc_src vctrl 1
XC2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26.5

* oscillator and tank coil
Xvco vdd 0 vco_en ib_vco vctrl band3 band2 band1 band0 tank_p tank_n nqc_vco
Xcoil_vco tank_p tank_n nqc_coil l=2n q=10 f=4g
* wire estimate
Cw_tank_p tank_p 0 8f
Cw_tank_n tank_n 0 8f

* divider pair, tank_p injects divider i and tank_n divider q
Xdividers vdd 0 div_en ib_div tank_p tank_n
+ band3 band2 band1 band0 fine_i5 fine_i4 fine_i3 fine_i2 fine_i1 fine_i0
+ band3 band2 band1 band0 fine_q5 fine_q4 fine_q3 fine_q2 fine_q1 fine_q0
+ i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
* wire estimate
Cw_i_p i_p 0 5f
Cw_i_n i_n 0 5f
Cw_q_p q_p 0 5f
Cw_q_n q_n 0 5f

* output buffers into the sampler load
Xbuffer_i vdd 0 ib_buf_i i_p i_n 0 ck_i nqc_output_buffer
Xbuffer_ib vdd 0 ib_buf_ib i_n i_p 0 ck_ib nqc_output_buffer
Xbuffer_q vdd 0 ib_buf_q q_p q_n iq_swap ck_q nqc_output_buffer
Xbuffer_qb vdd 0 ib_buf_qb q_n q_p iq_swap ck_qb nqc_output_buffer
Cload_i ck_i 0 150f
Cload_ib ck_ib 0 150f
Cload_q ck_q 0 150f
Cload_qb ck_qb 0 150f
* wire estimate
Cw_ck_i ck_i 0 10f
Cw_ck_ib ck_ib 0 10f
Cw_ck_q ck_q 0 10f
Cw_ck_qb ck_qb 0 10f

* duty load on ck_i, a current pushed into the output
Ipull vdd ck_i {pull}

* feedback divider and its dummies
Xfeedback vdd 0 0 ck_i fb nqc_feedback_divider
Xdummy_ib vdd 0 ck_ib nqc_divider_dummy
Xdummy_q vdd 0 ck_q nqc_divider_dummy
Xdummy_qb vdd 0 ck_qb nqc_divider_dummy

* comparator clock at the reference rate, rising at 4 ns + k x 8 ns
Vclk clk_src 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
Rclk clk_src clk 50
* chop toggles every chop_half when chopping, at each falling half of clk by default
Vchop chop_src 0 pulse(0 {vdd*chopping} {chop_delay} 50p 50p {chop_half-50p} {2*chop_half})
Rchop chop_src chop 50

Xdetector vdd 0 ib_det clk chop ck_i ck_ib ck_q ck_qb qerr order nqc_quadrature_detector
Cqerr qerr 0 5f
Corder order 0 5f

* comparator test: the averaged nodes held through 1 S about force_cm
Vforce_p force_p 0 {force_cm+force_difference/2}
Vforce_n force_n 0 {force_cm-force_difference/2}
Gforce_p 0 xdetector.avg_iq force_p xdetector.avg_iq {force}
Gforce_n 0 xdetector.avg_iqb force_n xdetector.avg_iqb {force}

* start kick held by switches that open within the first picosecond. The dividers get
* 0.2 V, since from 10 mV divider q takes over 20 ns to reach its swing at ss.
Vstart start 0 pwl(0 1 1p 0)
.model start_pin sw vt=0.5 vh=0 ron=1m roff=1e15
Vkick_tank_p kick_tank_p 0 0.8
Vkick_tank_n kick_tank_n 0 0.6
Vkick_i_p kick_i_p 0 {vdd+0.1}
Vkick_i_n kick_i_n 0 {vdd-0.1}
Vkick_q_p kick_q_p 0 {vdd+0.1}
Vkick_q_n kick_q_n 0 {vdd-0.1}
Skick_tank_p tank_p kick_tank_p start 0 start_pin
Skick_tank_n tank_n kick_tank_n start 0 start_pin
Skick_i_p i_p kick_i_p start 0 start_pin
Skick_i_n i_n kick_i_n start 0 start_pin
Skick_q_p q_p kick_q_p start 0 start_pin
Skick_q_n q_n kick_q_n start 0 start_pin
* the averagers start at mid-supply, near their settled level. From the operating point, where
* the xor outputs sit at a rail, their load current shifts the xor outputs for tens of ns.
Vkick_average kick_average 0 {vdd/2}
Skick_iq_mid xdetector.avg_iq_mid kick_average start 0 start_pin
Skick_iq xdetector.avg_iq kick_average start 0 start_pin
Skick_iqb_mid xdetector.avg_iqb_mid kick_average start 0 start_pin
Skick_iqb xdetector.avg_iqb kick_average start 0 start_pin

.options method=trap
.tran 1p {stop} 0 {max_step}

.control
save v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n) v(ck_i) v(ck_ib) v(ck_q) v(ck_qb)
+ v(xdetector.xor_iq) v(xdetector.xor_iqb) v(qerr) v(chop) v(force_p) v(force_n) v(vctrl)
+ i(vib_buf0) i(vib_buf1) i(vib_buf2) i(vib_buf3)
+ @m.xbuffer_i.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xbuffer_ib.xmtail.msky130_fd_pr__nfet_01v8[id]
+ @m.xbuffer_q.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xbuffer_qb.xmtail.msky130_fd_pr__nfet_01v8[id]
run
rusage tranpoints
set wr_singlescale
wrdata outputs.dat v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n) v(ck_i) v(ck_ib) v(ck_q) v(ck_qb)
+ v(xdetector.xor_iq) v(xdetector.xor_iqb) v(qerr) v(chop) v(force_p) v(force_n) v(vctrl)
+ i(vib_buf0) i(vib_buf1) i(vib_buf2) i(vib_buf3)
+ @m.xbuffer_i.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xbuffer_ib.xmtail.msky130_fd_pr__nfet_01v8[id]
+ @m.xbuffer_q.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xbuffer_qb.xmtail.msky130_fd_pr__nfet_01v8[id]
.endc
.end
