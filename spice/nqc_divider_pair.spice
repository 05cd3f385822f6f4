* one divider: differential cascode colpitts, injection common to both lower gates
.subckt nqc_ilfd vdd vss vbn vbc inj out_p out_n t9 t8 t7 t6 t5 t4 t3 t2 t1 t0

* injection coupling and gate bias
XCc inj g sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRb vbc g vss sky130_fd_pr__res_high_po w=0.35 l=21

* lower devices take the 2f injection
XM1p s_p g t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1n s_n g t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail, bypassed at 4 GHz so the injection cannot pump up the supply current. 110 um because
* the low gate bias leaves it about 0.17 V, where 90 um gave 15% less current at ss
XMt t vbn vss vss sky130_fd_pr__nfet_01v8 w=110 l=0.5 ad=31.9 as=31.9 pd=220.58 ps=220.58
XCt1 t vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCt2 t vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* common-gate cascodes, gates at vdd
XM2p out_p vdd s_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2n out_n vdd s_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* colpitts divider
* the tank capacitors are gate capacitors, not mim. MIM falls about 11% at the low-cap
* corner and rises about 13% at the high one, while these move near 1%, so the divider
* follows the vco band over corners with the shared coarse code.
XMc_p out_p s_p out_p out_p sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 nf=10 ad=36.54 as=36.54 pd=255.48 ps=255.48
XMc_n out_n s_n out_n out_n sky130_fd_pr__pfet_01v8_lvt w=210 l=0.5 nf=10 ad=36.54 as=36.54 pd=255.48 ps=255.48
* the source capacitor floats between the halves so that the common mode sees no feedback.
* sc returns to vss through 25 kOhm, which keeps the 4 GHz injection off the junctions.
XMs_p sc s_p sc vss sky130_fd_pr__nfet_01v8_lvt w=210 l=0.5 nf=10 ad=36.54 as=36.54 pd=255.48 ps=255.48
XMs_n sc s_n sc vss sky130_fd_pr__nfet_01v8_lvt w=210 l=0.5 nf=10 ad=36.54 as=36.54 pd=255.48 ps=255.48
XRs sc vss vss sky130_fd_pr__res_high_po w=0.35 l=27

* fixed tank capacitance, about 120 fF a node, gate capacitance rather than mim: with 90 fF
* of mim here the extracted pair fell 2.4% from tt to ss at the lock band and rose 1.8% to ff,
* while the vco's half frequency moves near 0.7%, because mim rises 11% at the high-cap corner
* and the divider's devices slow it further when hot. 27 um puts the free-running frequency
* at the band code +0.48% (tt), -0.32% (ss) and +1.46% (ff) from 2 GHz (divider bench, CI run),
* leaning to the side where the divider holds most, while code 15 still reaches 3.85 GHz at
* ff, which 26 um did not (doc/notes/nqc_divider_pair-tracking-gate-cap.md).
* channels at vdd/4 keep the oxide below 1.8 V at full swing.
XRw1 vdd wb vss sky130_fd_pr__res_high_po w=0.35 l=81
XRw2 wb vss vss sky130_fd_pr__res_high_po w=0.35 l=27
XMo_p wb out_p wb vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.5 nf=10 ad=4.698 as=4.698 pd=35.88 ps=35.88
XMo_n wb out_n wb vss sky130_fd_pr__nfet_01v8_lvt w=27 l=0.5 nf=10 ad=4.698 as=4.698 pd=35.88 ps=35.88

* smallest output mim, about 10 fF, with the two buffer inputs (about 11 fF) outside the pair;
* the tank's fixed capacitance sits in the gate capacitors above
XCl_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCl_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* coarse trim, differential mim pairs with one switch each. Every plate returns through
* res_xhigh_po to its bit's inverse: at vdd when off, so the off switch sits at vgs = -vdd
* and its drain junctions stay reversed on the tank's negative peaks; at vss when on.
* xhigh because res_high_po of this length is only about 22 kOhm and cost 17% of the swing.
XC9p out_p a9 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XC9n out_n b9 sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18
XS9 a9 t9 b9 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bit 9's inverse, sized as the vco's band inverters: it drives only the two plate resistors
XI9p tb9 t9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI9n tb9 t9 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRa9 a9 tb9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54
XRb9 b9 tb9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54
XC8p out_p a8 sky130_fd_pr__cap_mim_m3_1 w=5.08 l=5.08
XC8n out_n b8 sky130_fd_pr__cap_mim_m3_1 w=5.08 l=5.08
XS8 a8 t8 b8 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit 8's inverse, sized as the vco's band inverters: it drives only the two plate resistors
XI8p tb8 t8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI8n tb8 t8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRa8 a8 tb8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54
XRb8 b8 tb8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54
XC7p out_p a7 sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XC7n out_n b7 sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
XS7 a7 t7 b7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 7's inverse, sized as the vco's band inverters: it drives only the two plate resistors
XI7p tb7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7n tb7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRa7 a7 tb7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54
XRb7 b7 tb7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54
XC6p out_p a6 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
XC6n out_n b6 sky130_fd_pr__cap_mim_m3_1 w=2.54 l=2.54
XS6 a6 t6 b6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 6's inverse, sized as the vco's band inverters: it drives only the two plate resistors
XI6p tb6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6n tb6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRa6 a6 tb6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54
XRb6 b6 tb6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=21.54

* antenna diodes: the coarse trim tracks reach only small gates, with no diffusion on the net
Dt9 vss t9 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 pj=1.8
Dt8 vss t8 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 pj=1.8
Dt7 vss t7 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 pj=1.8
Dt6 vss t6 sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 pj=1.8

* fine trim, varactors on the source nodes
* the source node reflects about a fifth of its capacitance to the drain, which allows
* fine steps well below the smallest drawable capacitor on the tank
XV5p t5 s_p vss sky130_fd_pr__cap_var_lvt w=8 l=1
XV5n t5 s_n vss sky130_fd_pr__cap_var_lvt w=8 l=1
XV4p t4 s_p vss sky130_fd_pr__cap_var_lvt w=4 l=1
XV4n t4 s_n vss sky130_fd_pr__cap_var_lvt w=4 l=1
XV3p t3 s_p vss sky130_fd_pr__cap_var_lvt w=2 l=1
XV3n t3 s_n vss sky130_fd_pr__cap_var_lvt w=2 l=1
XV2p t2 s_p vss sky130_fd_pr__cap_var_lvt w=1 l=1
XV2n t2 s_n vss sky130_fd_pr__cap_var_lvt w=1 l=1
XV1p t1 s_p vss sky130_fd_pr__cap_var_lvt w=1 l=0.5
XV1n t1 s_n vss sky130_fd_pr__cap_var_lvt w=1 l=0.5
XV0p t0 s_p vss sky130_fd_pr__cap_var_lvt w=1 l=0.25
XV0n t0 s_n vss sky130_fd_pr__cap_var_lvt w=1 l=0.25
.ends nqc_ilfd

.subckt nqc_divider_pair vdd vss en ib inj_i inj_q trim_i9 trim_i8 trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 trim_q9 trim_q8 trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 i_p i_n q_p q_n

* enable
XMie en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpe en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference mirror, 20 uA in, 40 uA into the tail and gate bias diodes
XMpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpm pm ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMps vbc en_b pm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lower gates about 0.1 V above the tail diode, not 0.5 V: with the vco's own swing at the
* gates, the lower devices dropped into triode at each trough of their drain node, which
* quenched the divider at ss
XRc vbc vbn vss sky130_fd_pr__res_high_po w=0.35 l=2
XMnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoff vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dividers
Xi vdd vss vbn vbc inj_i i_p i_n trim_i9 trim_i8 trim_i7 trim_i6 trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 nqc_ilfd
Xq vdd vss vbn vbc inj_q q_p q_n trim_q9 trim_q8 trim_q7 trim_q6 trim_q5 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 nqc_ilfd
.ends nqc_divider_pair
