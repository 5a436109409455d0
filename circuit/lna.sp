.subckt lna rf_p rf_n out_p out_n ib en vdd vss

* INPUT COUPLING
xcin_p1 src_p rf_p cap_cmim w=71u l=71u   $ two plates of 7.5 pF, near 6 ohm of series reactance
xcin_p2 src_p rf_p cap_cmim w=71u l=71u
xcin_n1 src_n rf_n cap_cmim w=71u l=71u
xcin_n2 src_n rf_n cap_cmim w=71u l=71u

* COMMON-GATE PAIR
xmcg_p drn_p gate_p src_p vss sg13_lv_nmos w=112u l=0.13u ng=56 as=21.8p ad=21.2p ps=138u pd=133u   $ gm/Id near 15 at 0.63 mA; (1+A) gm a little above the match trades S11 for noise
xmcg_n drn_n gate_n src_n vss sg13_lv_nmos w=112u l=0.13u ng=56 as=21.8p ad=21.2p ps=138u pd=133u
xrb_p src_p vss vss rppd w=2u l=2.5u b=0   $ 358 ohm, 0.22 V at tt
xrb_n src_n vss vss rppd w=2u l=2.5u b=0
xrl_p vdd drn_p vss rppd w=2u l=4.75u b=0   $ 649 ohm, (R_L + R_B) I under 0.64 V at tt, so 1.45 times the current still leaves the pair saturated
xrl_n vdd drn_n vss rppd w=2u l=4.75u b=0

* CROSS COUPLING
xcc_p gate_p src_n cap_cmim w=70u l=70u   $ 7.3 pF, about 60 times the gate load, A near 0.96
xcc_n gate_n src_p cap_cmim w=70u l=70u

* NEUTRALISATION
* Kept well below the pair's 40 fF of C_gd. The large cross-coupling capacitor already holds each
* gate, and a full-size capacitor loads the drain more than it cancels and raises the ss_hot noise figure.
xcn_p gate_p drn_n cap_cmim w=1.15u l=1.15u   $ 2 fF, the smallest MIM
xcn_n gate_n drn_p cap_cmim w=1.15u l=1.15u

* GATE BIAS
xmrep ib ib rep_source vss sg13_lv_nmos w=1.75u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.18u pd=4.18u   $ 1/64 of the pair, 10 uA sets 0.63 mA
xrrep rep_source vss vss rppd w=1u l=83.6u b=0   $ 64 times R_B
xrg_p ib gate_p vss rppd w=0.5u l=38u b=0   $ 20 kohm, far above the gate node impedance
xrg_n ib gate_n vss rppd w=0.5u l=38u b=0

* INVERTER STAGE
* The NMOS is at minimum length in 16 um fingers. Narrow lv NMOS fingers are weak at 0.13 um (the same
* width in 2.7 um fingers draws 0.51 mA at ss_hot instead of 0.63 mA), and 48 um at 0.2 um in the same
* fingers puts more gate capacitance on the common-gate drain (0.08 dB more noise figure at ss_hot, extracted).
xcac_p drn_p inv_p cap_cmim w=44u l=44u   $ 2.9 pF, more than gain needs, because divider loss here raises the ss_hot noise figure
xcac_n drn_n inv_n cap_cmim w=44u l=44u
xminv_p out_p inv_p foot vss sg13_lv_nmos w=64u l=0.13u ng=4 as=13.9p ad=9.28p ps=97.7u pd=65.2u   $ 1.46 mA at tt, 0.63 mA at ss_hot, with the well bias below
xmipv_p out_p inv_p vdd nwell sg13_lv_pmos w=48u l=0.13u ng=8 as=8.7p ad=6.96p ps=62.9u pd=50.3u   $ 6 um fingers; 56 um gave 0.02 dB less noise figure at ss_hot but 7.8 mA at ff_cold
xminv_n out_n inv_n foot vss sg13_lv_nmos w=64u l=0.13u ng=4 as=13.9p ad=9.28p ps=97.7u pd=65.2u
xmipv_n out_n inv_n vdd nwell sg13_lv_pmos w=48u l=0.13u ng=8 as=8.7p ad=6.96p ps=62.9u pd=50.3u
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
