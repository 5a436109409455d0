.subckt lna rf_p rf_n out_p out_n ib en vdd vss

* INPUT COUPLING
xcin_p1 src_p rf_p cap_cmim w=71u l=71u   $ two plates of 7.5 pF, near 6 ohm of series reactance
xcin_p2 src_p rf_p cap_cmim w=71u l=71u
xcin_n1 src_n rf_n cap_cmim w=71u l=71u
xcin_n2 src_n rf_n cap_cmim w=71u l=71u

* COMMON-GATE PAIR
xmcg_p drn_p gate_p src_p vss sg13_lv_nmos w=112u l=0.13u ng=56 as=21.8p ad=21.2p ps=138u pd=133u   $ gm/Id near 15 at 0.63 mA; (1+A) gm a little above the match trades S11 for noise
xmcg_n drn_n gate_n src_n vss sg13_lv_nmos w=112u l=0.13u ng=56 as=21.8p ad=21.2p ps=138u pd=133u
xrb_p src_p vss vss rppd w=2u l=2.9u b=0   $ 410 ohm, 0.26 V at tt
xrb_n src_n vss vss rppd w=2u l=2.9u b=0
xrl_p vdd drn_p vss rppd w=2u l=4.35u b=0   $ 590 ohm, (R_L + R_B) I under 0.64 V at tt, so 1.45 times the current still leaves the pair saturated
xrl_n vdd drn_n vss rppd w=2u l=4.35u b=0

* CROSS COUPLING
xcc_p gate_p src_n cap_cmim w=70u l=70u   $ 7.3 pF, about 60 times the gate load, A near 0.96
xcc_n gate_n src_p cap_cmim w=70u l=70u

* NEUTRALISATION
* Kept well below the pair's 40 fF of C_gd. The large cross-coupling capacitor already holds each
* gate, and a full-size capacitor loads the drain more than it cancels and raises the ss_hot noise figure.
xcn_p gate_p drn_n cap_cmim w=2u l=2u   $ 6 fF
xcn_n gate_n drn_p cap_cmim w=2u l=2u

* GATE BIAS
xmrep ib ib rep_source vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.18u pd=4.18u   $ 1/64 of the pair, 10 uA sets 0.63 mA
xrrep rep_source vss vss rppd w=1u l=97u b=0   $ 64 times R_B
xrg_p ib gate_p vss rppd w=0.5u l=38u b=0   $ 20 kohm, far above the gate node impedance
xrg_n ib gate_n vss rppd w=0.5u l=38u b=0

* INVERTER STAGE
* The NMOS is drawn at 0.2 um because the lv NMOS threshold rises toward minimum length. Without the
* well bias, the lower threshold gave 0.15 mA per inverter at ss_cold, against 0.10 mA at 0.13 um.
xcac_p drn_p inv_p cap_cmim w=44u l=44u   $ 2.9 pF, more than gain needs, because divider loss here raises the ss_hot noise figure
xcac_n drn_n inv_n cap_cmim w=44u l=44u
xminv_p out_p inv_p foot vss sg13_lv_nmos w=48u l=0.2u ng=24 as=7.54p ad=6.96p ps=59.5u pd=55u   $ 1.5 mA at tt, 0.65 mA at ss_hot, with the well bias below
xmipv_p out_p inv_p vdd nwell sg13_lv_pmos w=56u l=0.13u ng=28 as=8.7p ad=8.12p ps=68.7u pd=64.1u   $ with the NMOS, sized for the ss_hot noise figure; wider loads the common-gate drain more than it returns
xminv_n out_n inv_n foot vss sg13_lv_nmos w=48u l=0.2u ng=24 as=7.54p ad=6.96p ps=59.5u pd=55u
xmipv_n out_n inv_n vdd nwell sg13_lv_pmos w=56u l=0.13u ng=28 as=8.7p ad=8.12p ps=68.7u pd=64.1u
xrf_p out_p inv_p vss rppd w=0.5u l=120u b=0   $ 62 kohm keeps the bias loop crossover far below the output pole
xrf_n out_n inv_n vss rppd w=0.5u l=120u b=0

* WELL BIAS
* The inverter PMOS sit in their own well, held one PMOS threshold below vdd by a diode copy. The
* forward bias grows as the threshold does, which gives the starved inverters about twice their current
* at ss_cold and little more at ff (0.59 V at ss_cold, 0.50 V at tt, 0.40 V at ff, 85 C).
xmwell nwell nwell vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ same length as the inverter PMOS, so it tracks their threshold
xmwsink nwell ib vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   $ about 4 uA, so the diode sits near its threshold

* POWER-DOWN
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ minimum, drives one small gate
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum, with the PMOS above
xmpd ib en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ sinks ib and grounds both gates through R_G
* One footer serves both inverters. It needs no bypass because their signal currents cancel in it.
xmfoot foot en vss vss sg13_lv_nmos w=96u l=0.13u ng=48 as=18.8p ad=18.2p ps=119u pd=114u   $ 17 mV at tt, 35 mV at ff_cold

.ends
