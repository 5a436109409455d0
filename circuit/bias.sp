.subckt bias en bias_ok ib_lna ib_loin ib_lat1 ib_lat2 ib_drvi ib_drvq ib_mixi ib_mixq ip_daci ip_dacq vdd vss

* ENABLE
xinv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ minimum inverter, drives gates only
xinv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, drives the off switches

* CONSTANT-GM CORE
xcore_p1 gate_n gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u    $ long, so a copy moves under 2 % from 0.3 to 0.7 V at 1.08 V
xcore_p2 gate_p gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xcore_n1 gate_n gate_n vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u     $ gm/Id near 7 at 10 uA
xcore_n2 gate_p gate_n source vss sg13_lv_nmos w=16u l=2u ng=8 as=4.64p ad=4.64p ps=32.6u pd=32.6u  $ K = 8, positive loop gain about -6 dB
xcore_r source vss vss rppd w=1u l=62u b=0    $ sets 10 uA at tt
xcw_p gate_p vss cparasitic c=20f
xcw_n gate_n vss cparasitic c=10f

* CORE START-UP
xstart_pu sense_core en_b vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ well under 1 uA
xstart_sn sense_core gate_n vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u    $ strong against the pull-up, so sense_core sits near vss
xstart_kick gate_p sense_core gate_n vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ source on gate_n, so it is reverse biased once the core runs

* CORE POWER-DOWN
xoff_p gate_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ clamps only, minimum length
xoff_n gate_n en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ holds the core off against its start-up
xoff_s sense_core en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, clears the sense node

* PTAT LEG
xptat_p1 ptat_n ptat_p vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u    $ long, because drain mismatch here shifts the PTAT voltage
xptat_p2 ptat_p ptat_p vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xptat_n1 ptat_n ptat_n vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.8p ad=5.8p ps=40.6u pd=40.6u       $ weak inversion at 1.7 uA
xptat_n2 ptat_drain ptat_n ptat_source vss sg13_lv_nmos w=160u l=2u ng=32 as=46.4p ad=46.4p ps=320.6u pd=320.6u   $ K = 8, so mirror errors move ln K less
xptat_cascode ptat_p ptat_stack ptat_drain vss sg13_lv_nmos w=20u l=1u ng=4 as=5.8p ad=5.8p ps=40.6u pd=40.6u   $ weak inversion, so it drops only a threshold
xptat_r ptat_source vss vss rppd w=1u l=140u b=0    $ same width as the mixer loads, so the DAC's I R tracks temperature
xcw_ptat ptat_p vss cparasitic c=10f
xcw_ptat_stack ptat_stack vss cparasitic c=5f

* CASCODE BIAS
* The stack holds ptat_drain one diode plus about 50 mV above vss, so xptat_n2 sees nearly the drain
* voltage of xptat_n1 at every supply and temperature. A drain that followed vdd gave a DIBL error of 7 %.
xstack_p ptat_stack ptat_p vdd vdd sg13_lv_pmos w=8u l=8u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u    $ copy of xptat_p2
xstack_top ptat_stack ptat_stack ptat_mid vss sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u    $ a quarter of the cascode, for about 50 mV of drain room
xstack_bottom ptat_mid ptat_mid vss vss sg13_lv_nmos w=20u l=2u ng=4 as=5.8p ad=5.8p ps=40.6u pd=40.6u    $ copy of xptat_n1

* PTAT START-UP
xpstart_pu sense_ptat en_b vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u    $ about 0.25 uA
xpstart_sn sense_ptat ptat_n vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u    $ 0.4 of xptat_n1, so the kick lasts until the leg carries about 0.5 uA
xpstart_kick ptat_p sense_ptat ptat_n vss sg13_lv_nmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ as in the core start-up

* PTAT POWER-DOWN
xpoff_p ptat_p en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ holds the PTAT mirror off
xpoff_n ptat_n en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ holds the PTAT leg off
xpoff_s sense_ptat en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, clears the sense node

* CONSTANT-GM OUTPUTS
xout_lna ib_lna gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u    $ 1:1 copies of xcore_p2
xout_loin ib_loin gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xout_lat1 ib_lat1 gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xout_lat2 ib_lat2 gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xout_drvi ib_drvi gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xout_drvq ib_drvq gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xout_mixi ib_mixi gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u
xout_mixq ib_mixq gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* PTAT OUTPUTS
xout_daci ip_daci ptat_p vdd vdd sg13_lv_pmos w=8.1u l=8u ng=2 as=2.35p ad=2.35p ps=16.8u pd=16.8u    $ 1.01 of xptat_p2: 6.3 kohm loads with the running switches' output resistance beside them
xout_dacq ip_dacq ptat_p vdd vdd sg13_lv_pmos w=8.1u l=8u ng=2 as=2.35p ad=2.35p ps=16.8u pd=16.8u

* BIAS OK
xok_p ok_sense gate_p vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.6u pd=16.6u    $ one more core copy
xok_r ok_sense vss vss rppd w=0.5u l=290u b=0    $ 150 kohm, so the buffer trips near 4 uA of core current
xok_buf bias_ok ok_sense vdd vss sg13g2_buf_1
.ends
