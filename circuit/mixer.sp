.subckt mixer rf_p rf_n lo_p lo_n bb_p bb_n ib en vdd vss

* ENABLE
xmpe enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, drives one gate
xmne enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* TRANSCONDUCTOR REPLICA
xmref replica ib vss vss sg13_lv_nmos w=3.3u l=0.25u ng=1 as=0.96p ad=0.96p ps=7.18u pd=7.18u   $ 10 uA sets 95 uA in each transconductor at tt, about half of it bled
xmrepsw ib vsw replica vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ one switch finger, so the replica drain sits where the transconductor drains do
xmoff ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, grounds the bias when off
xcgm ib vss cap_cmim w=12u l=12u   $ 220 fF, filters the replica gate

* SWITCH GATE LEVEL
xmcopy mirror ib vss vss sg13_lv_nmos w=4u l=0.25u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ 12 uA into the level shift
xmpd mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.87p ad=0.87p ps=6.87u pd=6.87u   $ long, for a 1:1 copy at low overdrive
xmpoff mirror en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, pulls the mirror off
xmpsw vsw mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.87p ad=0.87p ps=6.87u pd=6.87u   $ 1:1, 12 uA through the shift resistor
xrshift vsw vstack vss rppd w=0.5u l=19u b=0   $ 10 kohm, puts the switch gates 0.12 V above a transconductor Vgs
xmstack vstack vstack vss vss sg13_lv_nmos w=3u l=0.4u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ a transconductor Vgs at the copy current
xcsw vsw vss cap_cmim w=12u l=12u   $ holds the switch gate level against LO feedthrough

* TRANSCONDUCTOR
xcrp rf_p gp cap_cmim w=26u l=26u   $ 1 pF, 5 % loss into the gate with its Miller part
xcrn rf_n gn cap_cmim w=26u l=26u
xwgp gp vss cparasitic c=8f   $ bottom plate of the coupling MIM
xwgn gn vss cparasitic c=8f
xrgp ib gp vss rppd w=0.5u l=77u b=0   $ 40 kohm, far above the gate reactance at 1.84 GHz
xrgn ib gn vss rppd w=0.5u l=77u b=0
xmgp xp gp vss vss sg13_lv_nmos w=24u l=0.25u ng=6 as=4.64p ad=3.48p ps=34.3u pd=25.7u   $ 50 uA, with 24 % more gm at ss_cold than 0.4 um of the same gate area
xmgn xn gn vss vss sg13_lv_nmos w=24u l=0.25u ng=6 as=4.64p ad=3.48p ps=34.3u pd=25.7u

* CURRENT BLEED
* Each PMOS feeds about half of its transconductor's current into the drain node, so the pair runs
* at twice the switch current. That gives 3 dB more conversion for the same load drop, and the
* bleed's mismatch is commutated to the LO frequency like the pair's.
xmbp xp mirror vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=1.8p ad=1.8p ps=16u pd=16u   $ 2.5 times the mirror diode, near 50 uA with the drain low
xmbn xn mirror vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=1.8p ad=1.8p ps=16u pd=16u

* SWITCH GATES
xclp lo_p sp cap_cmim w=10u l=10u   $ 150 fF against about 20 fF of gate and wire
xcln lo_n sn cap_cmim w=10u l=10u
xrsp vsw sp vss rppd w=0.5u l=23u b=0   $ 12 kohm and 2 ns, so the gate level settles a few ns after the LO starts
xrsn vsw sn vss rppd w=0.5u l=23u b=0
xwsp sp vss cparasitic c=7f   $ 5 fF of wire and the coupling MIM's bottom plate
xwsn sn vss cparasitic c=7f

* SWITCHES
xms1 bb_p sp xp vss sg13_lv_nmos w=8u l=0.25u ng=2 as=1.74p ad=1.74p ps=12.87u pd=12.87u   $ long enough that length spread stays out of the parked offset
xms2 bb_n sn xp vss sg13_lv_nmos w=8u l=0.25u ng=2 as=1.74p ad=1.74p ps=12.87u pd=12.87u
xms3 bb_p sn xn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=1.74p ad=1.74p ps=12.87u pd=12.87u
xms4 bb_n sp xn vss sg13_lv_nmos w=8u l=0.25u ng=2 as=1.74p ad=1.74p ps=12.87u pd=12.87u

* LOAD
xrlp vdd bb_p vss rppd w=1u l=24.25u b=0   $ 6.3 kohm, 0.32 V drop at 50 uA, and no more so the on switch stays saturated at ff, 85 C
xrln vdd bb_n vss rppd w=1u l=24.25u b=0
* Plates alternate in direction so both outputs see the same bottom-plate load.
xcp1 bb_p bb_n cap_cmim w=73u l=73u   $ four plates of 8 pF, 400 kHz with the loads and the 2 pF pins
xcp2 bb_n bb_p cap_cmim w=73u l=73u
xcp3 bb_p bb_n cap_cmim w=73u l=73u
xcp4 bb_n bb_p cap_cmim w=73u l=73u
xwbp bb_p vss cparasitic c=92f   $ two 73 um bottom plates on each output
xwbn bb_n vss cparasitic c=92f
.ends
