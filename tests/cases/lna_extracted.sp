.subckt lna rf_p rf_n out_p out_n ib en vdd vss
X0 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X1 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X2 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X3 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X4 src_n rf_n cap_cmim w=71u l=71u
X5 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X6 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X7 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X8 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X9 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X10 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X11 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X12 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X13 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X14 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X15 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X16 drn_p inv_p cap_cmim w=44u l=44u
X17 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X18 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X19 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X20 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X21 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X22 ib ib rep_source vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
X23 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X24 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X25 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X26 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X27 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X28 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X29 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X30 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X31 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X32 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X33 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X34 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X35 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X36 gate_n src_p cap_cmim w=70u l=70u
X37 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X38 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X39 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X40 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X41 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X42 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X43 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X44 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X45 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X46 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X47 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X48 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X49 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X50 ib gate_n a_1790_n2740# rppd w=0.5u l=38u b=0
X51 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X52 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X53 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X54 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X55 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X56 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X57 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X58 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X59 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X60 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X61 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X62 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X63 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X64 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X65 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X66 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X67 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X68 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X69 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X70 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X71 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X72 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X73 src_n rf_n cap_cmim w=71u l=71u
X74 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X75 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X76 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X77 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X78 drn_n inv_n cap_cmim w=44u l=44u
X79 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X80 gate_p src_n cap_cmim w=70u l=70u
X81 drn_n vdd a_1190_n1810# rppd w=2u l=7.3u b=0
X82 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X83 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X84 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X85 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X86 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X87 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X88 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X89 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X90 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X91 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X92 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X93 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X94 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X95 out_p inv_p a_2450_2420# rppd w=0.5u l=120u b=0
X96 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X97 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X98 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X99 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X100 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X101 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X102 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X103 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X104 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X105 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X106 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X107 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X108 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X109 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X110 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X111 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X112 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X113 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X114 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X115 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X116 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X117 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X118 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X119 src_p rf_p cap_cmim w=71u l=71u
X120 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X121 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X122 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X123 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X124 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X125 ib en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
X126 src_p rf_p cap_cmim w=71u l=71u
X127 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X128 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X129 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X130 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X131 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X132 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X133 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X134 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X135 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X136 gate_p drn_n cap_cmim w=2u l=2u
X137 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X138 gate_p ib a_n3080_1640# rppd w=0.5u l=38u b=0
X139 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X140 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X141 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X142 vdd drn_p a_n3040_n260# rppd w=2u l=7.3u b=0
X143 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X144 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X145 en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
X146 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X147 vss src_p a_n690_n2460# rppd w=2u l=2.9u b=0
X148 src_n vss a_n3510_n3260# rppd w=2u l=2.9u b=0
X149 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X150 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X151 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X152 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X153 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X154 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X155 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X156 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X157 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X158 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X159 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X160 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X161 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X162 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X163 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X164 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X165 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
X166 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X167 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X168 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X169 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X170 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X171 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X172 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X173 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X174 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X175 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X176 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X177 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X178 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X179 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X180 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X181 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X182 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X183 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X184 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X185 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X186 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X187 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X188 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X189 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X190 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X191 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X192 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X193 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X194 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X195 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X196 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X197 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X198 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X199 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X200 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X201 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X202 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X203 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X204 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X205 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X206 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X207 vdd inv_n out_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X208 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X209 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X210 inv_n out_n a_n3370_1900# rppd w=0.5u l=120u b=0
X211 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X212 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X213 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X214 out_p inv_p foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X215 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X216 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X217 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X218 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X219 vss rep_source a_440_280# rppd w=1u l=97u b=0
X220 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X221 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X222 foot inv_p out_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X223 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X224 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X225 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X226 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X227 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X228 out_n inv_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X229 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X230 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X231 src_n gate_n drn_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X232 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X233 foot inv_n out_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X234 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X235 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X236 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X237 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X238 out_n inv_n foot vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.319p ad=0.29p ps=2.52u pd=2.29u
X239 vss en foot vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X240 vdd inv_p out_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X241 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X242 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X243 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X244 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X245 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X246 gate_n drn_p cap_cmim w=2u l=2u
X247 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X248 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X249 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X250 out_p inv_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.3142p ad=0.29p ps=2.479u pd=2.292u
X251 src_p gate_p drn_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X252 drn_n gate_n src_n vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X253 foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
X254 drn_p gate_p src_p vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.3917p ad=0.3792p ps=2.479u pd=2.375u
C0 out_p inv_p 0.31f
C1 out_n inv_n 0.29f
C2 inv_p vss 2.1f
C3 inv_n vss 2.2f
C4 src_p vss 8.4f
C5 src_n vss 8.1f
C6 gate_p drn_n 0.42f
C7 out_p vdd 1.6f
C8 a_n690_n2460# vss 1.19f
C9 a_n3510_n3260# vss 1.01f
C10 a_n3040_n260# vss 0.97f
C11 a_1190_n1810# vss 0.97f
C12 a_440_280# vss 0.96f
C13 a_n3080_1640# vss 0.96f
C14 a_1790_n2740# vss 1.09f
C15 a_2450_2420# vss 1.17f
C16 a_n3370_1900# vss 1.15f
.ends
