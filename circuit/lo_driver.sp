.subckt lo_driver in_p in_n out_p out_n ib en vdd vss

* ENABLE
xmpe enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, drives one gate
xmne enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* TAIL
xmref ib ib vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ 10 uA reference, low density for tail headroom
xmoff ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, grounds the tail mirror when off
xmtail tail ib vss vss sg13_lv_nmos w=156u l=0.3u ng=78 as=22.91p ad=22.91p ps=180.91u pd=180.91u   $ 78 references, 0.75 mA at the low tail voltage

* INPUT PAIR
xm1 out_n in_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u   $ low Vgs keeps the tail in saturation at 1.08 V
xm2 out_p in_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u

* LOADS
xrp vdd out_p vss rppd w=2u l=6.5u b=0   $ 0.65 V swing at 0.75 mA, 0.5 Vppd left at the gates with 7 uA of bias
xrn vdd out_n vss rppd w=2u l=6.5u b=0
.ends
