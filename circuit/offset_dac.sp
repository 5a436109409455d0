.subckt offset_dac d5 d4 d3 d2 d1 d0 rnd ip out_p out_n en vdd vss

* CODE COMPLEMENTS
xinv_d5_p d5_b d5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ minimum inverter, drives two gates
xinv_d5_n d5_b d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv_d4_p d4_b d4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_d4_n d4_b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv_d3_p d3_b d3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_d3_n d3_b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv_d2_p d2_b d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_d2_n d2_b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv_d1_p d1_b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_d1_n d1_b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv_d0_p d0_b d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_d0_n d0_b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv_rnd_p rnd_b rnd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_rnd_n rnd_b rnd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
xinv_en_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xinv_en_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* INPUT DIODE
xdiode_0 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ eight units take the 1.8 uA PTAT input
xdiode_1 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdiode_2 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdiode_3 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdiode_4 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdiode_5 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdiode_6 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xdiode_7 ip ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xoff ip en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ clamps the unit gates when disabled
xcw_gate ip vss cparasitic c=20f

* BIT 5
xunit5_0 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ 32 um2 and low gm/Id, so the step holds 3 mV with mismatch
xunit5_1 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_2 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_3 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_4 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_5 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_6 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_7 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_8 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_9 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_10 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_11 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_12 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_13 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_14 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_15 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_16 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_17 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_18 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_19 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_20 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_21 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_22 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_23 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_24 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_25 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_26 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_27 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_28 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_29 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_30 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit5_31 sink5 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsteer5_p out_p d5 sink5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ small switch, it carries at most 7.3 uA
xsteer5_n out_n d5_b sink5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BIT 4
xunit4_0 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_1 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_2 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_3 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_4 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_5 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_6 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_7 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_8 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_9 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_10 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_11 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_12 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_13 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_14 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit4_15 sink4 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsteer4_p out_p d4 sink4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer4_n out_n d4_b sink4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BIT 3
xunit3_0 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit3_1 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit3_2 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit3_3 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit3_4 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit3_5 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit3_6 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit3_7 sink3 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsteer3_p out_p d3 sink3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer3_n out_n d3_b sink3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BIT 2
xunit2_0 sink2 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit2_1 sink2 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit2_2 sink2 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit2_3 sink2 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsteer2_p out_p d2 sink2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer2_n out_n d2_b sink2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BIT 1
xunit1_0 sink1 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xunit1_1 sink1 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsteer1_p out_p d1 sink1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer1_n out_n d1_b sink1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BIT 0
xunit0_0 sink0 ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsteer0_p out_p d0 sink0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer0_n out_n d0_b sink0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ROUNDING UNIT
* The extra unit sinks from out_n. The search then keeps a bit while the residual is above minus one
* unit, which leaves the final residual within half a step.
xunit_rnd sink_rnd ip vss vss sg13_lv_nmos w=1u l=32u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xsteer_rnd_n out_n rnd sink_rnd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsteer_rnd_dump vdd rnd_b sink_rnd vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ keeps the unit in saturation while idle
.ends
