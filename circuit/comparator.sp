.subckt comparator clk in_p in_n out_p out_n vdd vss

* TAIL
xtail tail clk vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u    $ weak, so the pair integrates in saturation before the latch fires

* INPUT PAIR
xin_p drain_p in_p tail vss sg13_lv_nmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=80.6u pd=80.6u    $ 40 um2 a side, 0.9 mV sigma for the pair
xin_n drain_n in_n tail vss sg13_lv_nmos w=40u l=1u ng=8 as=11.6p ad=11.6p ps=80.6u pd=80.6u

* REGENERATION
xlatch_np latch_p latch_n drain_p vss sg13_lv_nmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=32.6u pd=32.6u    $ 16 um2, because its mismatch reaches the input almost unscaled
xlatch_nn latch_n latch_p drain_n vss sg13_lv_nmos w=16u l=1u ng=4 as=4.64p ad=4.64p ps=32.6u pd=32.6u
xlatch_pp latch_p latch_n vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u    $ 8 um2, it joins late so it matters less
xlatch_pn latch_n latch_p vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.32p ad=2.32p ps=16.6u pd=16.6u

* RESET
xreset_lp latch_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u    $ resets in a few ns
xreset_ln latch_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xreset_dp drain_p clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xreset_dn drain_n clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xcw_p latch_p vss cparasitic c=5f
xcw_n latch_n vss cparasitic c=5f

* ISOLATION
* Buffers keep the NAND inputs off the regeneration nodes, because the NAND input load follows the
* previous decision and would otherwise favour repeating it.
xbuf_p set_b latch_p vdd vss sg13g2_buf_1
xbuf_n reset_b latch_n vdd vss sg13g2_buf_1

* SR LATCH
* latch_p falls when in_p is the higher input, which sets out_p.
xnand_p out_p set_b out_n vdd vss sg13g2_nand2_1
xnand_n out_n reset_b out_p vdd vss sg13g2_nand2_1
.ends
