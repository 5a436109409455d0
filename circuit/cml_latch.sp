.subckt cml_latch d_p d_n clk_p clk_n q_p q_n ib en vdd vss

* ENABLE
xmpe enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, drives one gate
xmne enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* TAIL
xmref ib ib vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ 10 uA reference, low density for tail headroom
xmoff ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, grounds the tail mirror when off
xmtail tail ib vss vss sg13_lv_nmos w=132u l=0.3u ng=66 as=19.43p ad=19.43p ps=153.43u pd=153.43u   $ 66 references, 0.6 mA at the low tail voltage

* CLOCK PAIR
xmck sense clk_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u   $ switches the whole tail, may run in triode
xmckb hold clk_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u

* SENSE PAIR
xms1 q_n d_p sense vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u
xms2 q_p d_n sense vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u

* HOLD PAIR
xmh1 q_n q_p hold vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u   $ regenerates with a loop gain near 2.5
xmh2 q_p q_n hold vss sg13_lv_nmos w=16u l=0.13u ng=8 as=2.61p ad=2.61p ps=20.61u pd=20.61u

* LOADS
xrp vdd q_p vss rppd w=2u l=6.2u b=0   $ 0.5 V swing at 0.6 mA
xrn vdd q_n vss rppd w=2u l=6.2u b=0
.ends
