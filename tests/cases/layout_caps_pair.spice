* nqc_divider_pair, extracted by Magic, cut down to the nets that the balance check reads
.subckt nqc_divider_pair vdd vss inj_i inj_q i_p i_n q_p q_n
X0 i_p xi_a9 sky130_fd_pr__cap_mim_m3_1 l=8.58 w=8.58
C0 xi_a9 vss 2e-14
C1 xi_b9 vss 1.95e-14
C2 xi_a9 xi_b9 1e-15
C3 xi_a8 vss 15f
C4 xi_b8 vss 15.2f
C5 xi_a7 vss 1.2e-14
C6 xi_b7 vss 1.2e-14
C7 xi_a6 vss 1e-14
C8 xi_b6 trim_i6 1.1e-14
C9 i_p vss 8e-14
C10 i_n vss 8.1e-14
C11 i_p xi_s_p 3e-14
C12 i_n xi_s_n 3e-14
C13 xi_s_p vss 9.5e-14
C14 xi_s_n vss 9.6e-14
C15 xi_g xi_t 2.0e-14
C16 xi_g vss 1.5e-14
C17 inj_i xi_g 9.6e-15
C18 xq_a9 vss 2e-14
C19 xq_b9 vss 2e-14
C20 xq_a8 vss 15f
C21 xq_b8 vss 15f
C22 xq_a7 vss 1.2e-14
C23 xq_b7 vss 1.2e-14
C24 xq_a6 vss 1e-14
C25 xq_b6 vss 1e-14
C26 q_p vss 1.1e-13
C27 q_n vss 1.1e-13
C28 xq_s_p vss 1.25e-13
C29 xq_s_n vss 1.25e-13
C30 xq_g vss 3e-14
C31 inj_q vss 2e-15
.ends
