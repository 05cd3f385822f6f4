nilquadclock model bench, free-running divider pair
* the model bench links header.spice and cells.spice into the run folder and sets the .param values
.include header.spice
.include cells.spice

* divider i on coarse_i and divider q on coarse_q; the fine codes change after the first segment
.param coarse_i=8
.param coarse_q=9
.param fine_i_a=32
.param fine_i_b=0
.param fine_q_a=32
.param fine_q_b=63
.param first=24n
.param segment=10n

.param ci3={floor(coarse_i/8)}
.param ci2={floor(coarse_i/4)-2*floor(coarse_i/8)}
.param ci1={floor(coarse_i/2)-2*floor(coarse_i/4)}
.param ci0={coarse_i-2*floor(coarse_i/2)}
.param cq3={floor(coarse_q/8)}
.param cq2={floor(coarse_q/4)-2*floor(coarse_q/8)}
.param cq1={floor(coarse_q/2)-2*floor(coarse_q/4)}
.param cq0={coarse_q-2*floor(coarse_q/2)}
.param ia5={floor(fine_i_a/32)}
.param ia4={floor(fine_i_a/16)-2*floor(fine_i_a/32)}
.param ia3={floor(fine_i_a/8)-2*floor(fine_i_a/16)}
.param ia2={floor(fine_i_a/4)-2*floor(fine_i_a/8)}
.param ia1={floor(fine_i_a/2)-2*floor(fine_i_a/4)}
.param ia0={fine_i_a-2*floor(fine_i_a/2)}
.param ib5={floor(fine_i_b/32)}
.param ib4={floor(fine_i_b/16)-2*floor(fine_i_b/32)}
.param ib3={floor(fine_i_b/8)-2*floor(fine_i_b/16)}
.param ib2={floor(fine_i_b/4)-2*floor(fine_i_b/8)}
.param ib1={floor(fine_i_b/2)-2*floor(fine_i_b/4)}
.param ib0={fine_i_b-2*floor(fine_i_b/2)}
.param qa5={floor(fine_q_a/32)}
.param qa4={floor(fine_q_a/16)-2*floor(fine_q_a/32)}
.param qa3={floor(fine_q_a/8)-2*floor(fine_q_a/16)}
.param qa2={floor(fine_q_a/4)-2*floor(fine_q_a/8)}
.param qa1={floor(fine_q_a/2)-2*floor(fine_q_a/4)}
.param qa0={fine_q_a-2*floor(fine_q_a/2)}
.param qb5={floor(fine_q_b/32)}
.param qb4={floor(fine_q_b/16)-2*floor(fine_q_b/32)}
.param qb3={floor(fine_q_b/8)-2*floor(fine_q_b/16)}
.param qb2={floor(fine_q_b/4)-2*floor(fine_q_b/8)}
.param qb1={floor(fine_q_b/2)-2*floor(fine_q_b/4)}
.param qb0={fine_q_b-2*floor(fine_q_b/2)}

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Xbias vdd 0 en ib_vco ib_div ib_cp ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_det ib_win nqc_bias

* coarse codes, static through 1k
Vci3 ci3_src 0 {vdd*ci3}
Vci2 ci2_src 0 {vdd*ci2}
Vci1 ci1_src 0 {vdd*ci1}
Vci0 ci0_src 0 {vdd*ci0}
Vcq3 cq3_src 0 {vdd*cq3}
Vcq2 cq2_src 0 {vdd*cq2}
Vcq1 cq1_src 0 {vdd*cq1}
Vcq0 cq0_src 0 {vdd*cq0}
Rci3 ci3_src ti9 1k
Rci2 ci2_src ti8 1k
Rci1 ci1_src ti7 1k
Rci0 ci0_src ti6 1k
Rcq3 cq3_src tq9 1k
Rcq2 cq2_src tq8 1k
Rcq1 cq1_src tq7 1k
Rcq0 cq0_src tq6 1k

* fine codes, stepped at the end of the first segment with 50 ps edges through 1k
Vfi5 fi5_src 0 pwl(0 {vdd*ia5} {first} {vdd*ia5} {first+50p} {vdd*ib5})
Vfi4 fi4_src 0 pwl(0 {vdd*ia4} {first} {vdd*ia4} {first+50p} {vdd*ib4})
Vfi3 fi3_src 0 pwl(0 {vdd*ia3} {first} {vdd*ia3} {first+50p} {vdd*ib3})
Vfi2 fi2_src 0 pwl(0 {vdd*ia2} {first} {vdd*ia2} {first+50p} {vdd*ib2})
Vfi1 fi1_src 0 pwl(0 {vdd*ia1} {first} {vdd*ia1} {first+50p} {vdd*ib1})
Vfi0 fi0_src 0 pwl(0 {vdd*ia0} {first} {vdd*ia0} {first+50p} {vdd*ib0})
Vfq5 fq5_src 0 pwl(0 {vdd*qa5} {first} {vdd*qa5} {first+50p} {vdd*qb5})
Vfq4 fq4_src 0 pwl(0 {vdd*qa4} {first} {vdd*qa4} {first+50p} {vdd*qb4})
Vfq3 fq3_src 0 pwl(0 {vdd*qa3} {first} {vdd*qa3} {first+50p} {vdd*qb3})
Vfq2 fq2_src 0 pwl(0 {vdd*qa2} {first} {vdd*qa2} {first+50p} {vdd*qb2})
Vfq1 fq1_src 0 pwl(0 {vdd*qa1} {first} {vdd*qa1} {first+50p} {vdd*qb1})
Vfq0 fq0_src 0 pwl(0 {vdd*qa0} {first} {vdd*qa0} {first+50p} {vdd*qb0})
Rfi5 fi5_src ti5 1k
Rfi4 fi4_src ti4 1k
Rfi3 fi3_src ti3 1k
Rfi2 fi2_src ti2 1k
Rfi1 fi1_src ti1 1k
Rfi0 fi0_src ti0 1k
Rfq5 fq5_src tq5 1k
Rfq4 fq4_src tq4 1k
Rfq3 fq3_src tq3 1k
Rfq2 fq2_src tq2 1k
Rfq1 fq1_src tq1 1k
Rfq0 fq0_src tq0 1k

* injection ports on a quiet tank, 100 ohm to its common mode
Vtank tank_cm 0 0.75
Rinj_i tank_cm inj_i 100
Rinj_q tank_cm inj_q 100

Xpair vdd 0 en ib_div inj_i inj_q ti9 ti8 ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0
+ tq9 tq8 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 i_p i_n q_p q_n nqc_divider_pair
Xcoil_i i_p i_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
Xcoil_q q_p q_n vdd nqc_coil_ct l=16n k=0.5 q=10 f=2g
* wire estimate
Cw_i_p i_p 0 5f
Cw_i_n i_n 0 5f
Cw_q_p q_p 0 5f
Cw_q_n q_n 0 5f

* output buffers as in nqc_top, into the sampler load and wire
Xbuffer_i vdd 0 ib_buf0 i_p i_n 0 ck_i nqc_output_buffer
Xbuffer_ib vdd 0 ib_buf1 i_n i_p 0 ck_ib nqc_output_buffer
Xbuffer_q vdd 0 ib_buf2 q_p q_n 0 ck_q nqc_output_buffer
Xbuffer_qb vdd 0 ib_buf3 q_n q_p 0 ck_qb nqc_output_buffer
Cload_i ck_i 0 160f
Cload_ib ck_ib 0 160f
Cload_q ck_q 0 160f
Cload_qb ck_qb 0 160f

.ic v(i_p)={vdd+0.05} v(i_n)={vdd-0.05} v(q_p)={vdd+0.05} v(q_n)={vdd-0.05}
.options method=trap
.tran 10p {first+segment} 0 10p

.control
run
rusage tranpoints
set wr_singlescale
wrdata model_divider.dat v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
