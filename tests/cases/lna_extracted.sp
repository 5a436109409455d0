.subckt lna rf_p rf_n out_p out_n ib en vdd vss
X0 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X1 vss src_n a_n3510_n3260# rppd w=2u l=2.9u b=0
X2 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X3 a_n3370_2650# a_n3370_1900# a_n2980_2280# rppd w=0.5u l=40u b=0
X4 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X5 src_p rf_p cap_cmim w=71u l=71u
X6 out_p inv_p a_2450_2420# rppd w=0.5u l=120u b=0
X7 gate_n src_p cap_cmim w=70u l=70u
X8 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X9 inv_n a_n3370_1900# a_n3370_1540# rppd w=0.5u l=40u b=0
X10 src_p vss a_n690_n2460# rppd w=2u l=2.9u b=0
X11 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X12 out_n a_n3370_2650# a_n3370_3010# rppd w=0.5u l=40u b=0
X13 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X14 src_n rf_n cap_cmim w=71u l=71u
X15 ib ib rep_source vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.18u pd=4.18u
X16 rep_source vss a_440_280# rppd w=1u l=97u b=0
X17 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
C0 out_p inv_p 0.31f
C1 a_n3370_2650# vss 0.42f
C2 a_n3370_1900# out_n 0.18f
C3 src_p vss 8.4f
C4 src_n vss 8.1f
C5 a_2450_2420# vss 1.05f
.ends
