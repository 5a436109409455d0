* The including deck sets enable_at, lo_run, lo_freq, rf_emf, rf_phase and clock_run first, and
* defines the logic model cal_core, whose path only the deck can name.

.include circuit/divider.sp
.include circuit/azofrontend.sp

* SUPPLY
vsupply vdd 0 {vdd}

* RF SOURCE
* 100 ohm differential through 50 ohm a side, EMF split across the two sides
vrf_p rf_src_p 0 sin(0 {rf_emf/2} {lo_freq/2} 0 0 {rf_phase})
vrf_n rf_src_n 0 sin(0 {-rf_emf/2} {lo_freq/2} 0 0 {rf_phase})
rrf_p rf_src_p rf_p 50
rrf_n rf_src_n rf_n 50

* LO SOURCE
* 0.4 Vpp a side around vdd - 0.3 V, 30 ps 20-80 % edges, 50 ohm a side. Parked holds p high and n
* low; its pulse gets a long period, because every edge of a flat pulse is still a breakpoint.
.param lo_period={lo_run > 0.5 ? 1/lo_freq : 1} lo_edge=50p
vlo_p lo_src_p 0 pulse({vdd-0.5+0.4*(1-lo_run)} {vdd-0.1} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
vlo_n lo_src_n 0 pulse({vdd-0.1-0.4*(1-lo_run)} {vdd-0.5} 0 {lo_edge} {lo_edge} {lo_period/2-lo_edge} {lo_period})
rlo_p lo_src_p lo2x_p 50
rlo_n lo_src_n lo2x_n 50

* ENABLE AND CLOCK THROUGH KIT CELLS
* enable_at = 0 holds enable high from the operating point on
.param enable_edge={max(enable_at, 1p)} enable_start={enable_at > 0 ? 0 : vdd}
venable_src enable_src 0 pwl(0 {enable_start} {enable_edge} {enable_start} {enable_edge+1n} {vdd})
xenable_1 enable_mid enable_src vdd 0 sg13g2_inv_1
xenable_2 enable enable_mid vdd 0 sg13g2_inv_1
vclock_src clock_src 0 pulse(0 {vdd*clock_run} 1u 2n 2n 998n 2u)
xclock_1 clock_mid clock_src vdd 0 sg13g2_inv_1
xclock_2 cal_clk clock_mid vdd 0 sg13g2_inv_1

* RECEIVER
xdut rf_p rf_n lo2x_p lo2x_n cal_clk enable bb_ip bb_in bb_qp bb_qn cal_done
+ code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 vdd 0 azofrontend

* PIN LOADS
cbb_ip bb_ip 0 2p
cbb_in bb_in 0 2p
cbb_qp bb_qp 0 2p
cbb_qn bb_qn 0 2p
cdone cal_done 0 20f
ccode_i5 code_i5 0 20f
ccode_i4 code_i4 0 20f
ccode_i3 code_i3 0 20f
ccode_i2 code_i2 0 20f
ccode_i1 code_i1 0 20f
ccode_i0 code_i0 0 20f
ccode_q5 code_q5 0 20f
ccode_q4 code_q4 0 20f
ccode_q3 code_q3 0 20f
ccode_q2 code_q2 0 20f
ccode_q1 code_q1 0 20f
ccode_q0 code_q0 0 20f

* LOAD-NODE CURRENTS
* Each baseband node draws its two switch currents and its DAC bits (the rounding unit on the n side)
* from its own load resistor. Decks save $load_vectors and take a side's current as $load_ip.
.control
set load_ip = "@n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer5_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer4_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer3_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer2_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer1_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer0_p.nsg13_lv_nmos[ids]"
set load_in = "@n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer5_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer4_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer3_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer2_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer1_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer0_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer_rnd_n.nsg13_lv_nmos[ids]"
set load_qp = "@n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer5_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer4_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer3_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer2_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer1_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer0_p.nsg13_lv_nmos[ids]"
set load_qn = "@n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer5_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer4_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer3_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer2_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer1_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer0_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer_rnd_n.nsg13_lv_nmos[ids]"
set load_vectors = ( @n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer5_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer4_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer3_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer2_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer1_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer0_p.nsg13_lv_nmos[ids] @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer5_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer4_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer3_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer2_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer1_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer0_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer_rnd_n.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer5_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer4_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer3_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer2_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer1_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer0_p.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer5_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer4_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer3_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer2_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer1_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer0_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer_rnd_n.nsg13_lv_nmos[ids] )
.endc
