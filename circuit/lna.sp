.subckt lna rf_p rf_n out_p out_n ib en vdd vss

* INPUT COUPLING
xcin_p1 src_p rf_p cap_cmim w=71u l=71u   $ two plates of 7.5 pF, near 6 ohm of series reactance
xcin_p2 src_p rf_p cap_cmim w=71u l=71u
xcin_n1 src_n rf_n cap_cmim w=71u l=71u
xcin_n2 src_n rf_n cap_cmim w=71u l=71u

* COMMON-GATE PAIR
xmcg_p drn_p gate_p src_p vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.8p ad=18.2p ps=119u pd=114u   $ gm/Id near 14 at 0.6 mA, (1+A) gm with R_B matches 50 ohm
xmcg_n drn_n gate_n src_n vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.8p ad=18.2p ps=119u pd=114u
xrb_p src_p vss vss rppd w=2u l=2.9u b=0   $ 390 ohm, 0.25 V at tt to leave the drain its room at ss_hot
xrb_n src_n vss vss rppd w=2u l=2.9u b=0
xrl_p vdd drn_p vss rppd w=2u l=7.3u b=0   $ 970 ohm, the largest that keeps the pair saturated at 1.08 V
xrl_n vdd drn_n vss rppd w=2u l=7.3u b=0

* CROSS COUPLING
xcc_p gate_p src_n cap_cmim w=70u l=70u   $ 7.3 pF, about 60 times the gate load, A near 0.96
xcc_n gate_n src_p cap_cmim w=70u l=70u

* NEUTRALISATION
* Kept well below the pair's 40 fF of C_gd. The large cross-coupling capacitor already holds each
* gate, and a full-size capacitor loads the drain more than it cancels and raises the ss_hot noise figure.
xcn_p gate_p drn_n cap_cmim w=2u l=2u   $ 6 fF
xcn_n gate_n drn_p cap_cmim w=2u l=2u

* GATE BIAS
xmrep ib ib rep_source vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ 1/64 of the pair, 10 uA sets 0.6 mA
xrrep rep_source vss vss rppd w=1u l=97u b=0   $ 64 times R_B
xrg_p ib gate_p vss rppd w=0.5u l=38u b=0   $ 20 kohm, far above the gate node impedance
xrg_n ib gate_n vss rppd w=0.5u l=38u b=0

* INVERTER STAGE
* The NMOS is drawn at 0.2 um because the lv NMOS threshold rises toward minimum length. The lower
* threshold gives 0.15 mA per inverter at ss_cold, against 0.10 mA at 0.13 um.
xcac_p drn_p inv_p cap_cmim w=44u l=44u   $ 2.9 pF, more than gain needs, to keep the ss_hot noise figure under 4 dB
xcac_n drn_n inv_n cap_cmim w=44u l=44u
xminv_p out_p inv_p foot vss sg13_lv_nmos w=40u l=0.2u ng=20 as=6.38p ad=5.8p ps=50.4u pd=45.8u   $ 0.87 mA at tt, 0.34 mA at ss_hot
xmipv_p out_p inv_p vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=7.54p ad=6.96p ps=59.5u pd=55u   $ no wider, its gate load costs more first-stage gain than its gm returns
xminv_n out_n inv_n foot vss sg13_lv_nmos w=40u l=0.2u ng=20 as=6.38p ad=5.8p ps=50.4u pd=45.8u
xmipv_n out_n inv_n vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 as=7.54p ad=6.96p ps=59.5u pd=55u
xrf_p out_p inv_p vss rppd w=0.5u l=120u b=0   $ 62 kohm keeps the bias loop crossover far below the output pole
xrf_n out_n inv_n vss rppd w=0.5u l=120u b=0

* POWER-DOWN
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum, drives one small gate
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum, with the PMOS above
xmpd ib en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ sinks ib and grounds both gates through R_G
* One footer serves both inverters. It needs no bypass because their signal currents cancel in it.
xmfoot foot en vss vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.8p ad=18.2p ps=119u pd=114u   $ under 20 mV at 1.7 mA

* WIRE LOADS
xcw_sp src_p vss cparasitic c=10f
xcw_sn src_n vss cparasitic c=10f
xcw_gp gate_p vss cparasitic c=5f
xcw_gn gate_n vss cparasitic c=5f
xcw_dp drn_p vss cparasitic c=5f
xcw_dn drn_n vss cparasitic c=5f
.ends
