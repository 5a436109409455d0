bias start-up from enable and from a supply ramp with enable high

.param vdd=1.2

* ENABLE CASE
vsup_enable vdd_enable 0 {vdd}
vedge enable_in 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
xbuf_enable en_enable enable_in vdd_enable 0 sg13g2_buf_1
xenable en_enable ok_enable ib1_e ib2_e ib3_e ib4_e ib5_e ib6_e ib7_e ib8_e ipi_e ipq_e vdd_enable 0 bias

* RAMP CASE
vsup_ramp vdd_ramp 0 pwl(0 0 1u 0 6u {vdd})
xbuf_ramp en_ramp vdd_ramp vdd_ramp 0 sg13g2_buf_1
xramp en_ramp ok_ramp ib1_r ib2_r ib3_r ib4_r ib5_r ib6_r ib7_r ib8_r ipi_r ipq_r vdd_ramp 0 bias

* CONSUMER DIODES
xle1 ib1_e ib1_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xle2 ib2_e ib2_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xle3 ib3_e ib3_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xle4 ib4_e ib4_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xle5 ib5_e ib5_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xle6 ib6_e ib6_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xle7 ib7_e ib7_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xle8 ib8_e ib8_e 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlei ipi_e ipi_e 0 0 sg13_lv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xleq ipq_e ipq_e 0 0 sg13_lv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xlr1 ib1_r ib1_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlr2 ib2_r ib2_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlr3 ib3_r ib3_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlr4 ib4_r ib4_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlr5 ib5_r ib5_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlr6 ib6_r ib6_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlr7 ib7_r ib7_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlr8 ib8_r ib8_r 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlri ipi_r ipi_r 0 0 sg13_lv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xlrq ipq_r ipq_r 0 0 sg13_lv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* BIAS WIRES
xcw_e1 ib1_e 0 cparasitic c=20f
xcw_e8 ib8_e 0 cparasitic c=20f
xcw_r1 ib1_r 0 cparasitic c=20f
xcw_r8 ib8_r 0 cparasitic c=20f

* CALIBRATION LOGIC
* The logic runs on the ramp case's supply and shows it held until bias_ok. ngspice loads one Icarus
* per run, so the enable case has none.
.model cal_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
vclock clock_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)
xclock_r clock_r clock_src vdd_ramp 0 sg13g2_buf_1
xtie_r low_r vdd_ramp 0 sg13g2_tielo
arx_r [clock_r en_ramp ok_ramp low_r low_r] [dclk_r den_r dok_r dci_r dcq_r] logic_in
alogic_r [dclk_r den_r dok_r dci_r dcq_r]
+ [dci5_r dci4_r dci3_r dci2_r dci1_r dci0_r dcq5_r dcq4_r dcq3_r dcq2_r dcq1_r dcq0_r drnd_r dstb_r ddone_r] cal_core
atx [drnd_r] [search_r] logic_out

.control
set num_threads=1
save v(ok_enable) v(ok_ramp) v(vdd_ramp) v(enable_in) v(vdd_enable) v(search_r)
save @n.xenable.xcore_n1.nsg13_lv_nmos[ids] @n.xramp.xcore_n1.nsg13_lv_nmos[ids]
save @n.xenable.xptat_n1.nsg13_lv_nmos[ids] @n.xramp.xptat_n1.nsg13_lv_nmos[ids]
save @n.xle1.nsg13_lv_nmos[ids] @n.xlei.nsg13_lv_nmos[ids] i(vsup_enable)
tran 5n 30u 0 20n

* FINAL CURRENTS
let core_e = @n.xenable.xcore_n1.nsg13_lv_nmos[ids]
let core_r = @n.xramp.xcore_n1.nsg13_lv_nmos[ids]
let ptat_e = @n.xenable.xptat_n1.nsg13_lv_nmos[ids]
let ptat_r = @n.xramp.xptat_n1.nsg13_lv_nmos[ids]
let out_e = @n.xle1.nsg13_lv_nmos[ids]
let dac_e = @n.xlei.nsg13_lv_nmos[ids]
let supply_e = -i(vsup_enable)
meas tran core_final_e avg core_e from=26u to=30u
meas tran core_final_r avg core_r from=26u to=30u
meas tran ptat_final_e avg ptat_e from=26u to=30u
meas tran ptat_final_r avg ptat_r from=26u to=30u
meas tran ib_final avg out_e from=26u to=30u
meas tran ip_final avg dac_e from=26u to=30u
meas tran supply_final avg supply_e from=26u to=30u

* SETTLING
let half = vecmax(v(vdd_enable))/2
let reach = 1.08
meas tran t_edge when v(enable_in)=half rise=1
meas tran t_ramp when v(vdd_ramp)=reach rise=1
let err_core_e = abs(core_e - core_final_e) - 0.02*core_final_e
let err_core_r = abs(core_r - core_final_r) - 0.02*core_final_r
let err_ptat_e = abs(ptat_e - ptat_final_e) - 0.02*ptat_final_e
let err_ptat_r = abs(ptat_r - ptat_final_r) - 0.02*ptat_final_r
let t_core_e = 1
let t_core_r = 1
let t_ptat_e = 1
let t_ptat_r = 1
let t_ok_e = 1
let t_ok_r = 1
meas tran t_core_e when err_core_e=0 cross=last
meas tran t_core_r when err_core_r=0 cross=last
meas tran t_ptat_e when err_ptat_e=0 cross=last
meas tran t_ptat_r when err_ptat_r=0 cross=last
meas tran t_ok_e when v(ok_enable)=half rise=last
meas tran t_ok_r when v(ok_ramp)=half rise=last

* LOGIC HELD UNTIL BIAS_OK
* The search starts after the two-stage bias_ok synchroniser, one idle cycle and four wait cycles.
let t_search_r = 1
let t_ok_first_r = 1
meas tran t_search_r when v(search_r)=half rise=1
meas tran t_ok_first_r when v(ok_ramp)=half rise=1
let logic_wait_ramp_us = (t_search_r - t_ok_first_r)*1e6

* FIGURES
let settle_enable_us = (t_core_e - t_edge)*1e6
let settle_ramp_us = (t_core_r - t_ramp)*1e6
let settle_ptat_enable_us = (t_ptat_e - t_edge)*1e6
let settle_ptat_ramp_us = (t_ptat_r - t_ramp)*1e6
let bias_ok_us = (t_ok_e - t_edge)*1e6
let bias_ok_ramp_us = (t_ok_r - t_ramp)*1e6
* A core that is already settled when the ramp reaches 1.08 V counts as zero.
if settle_ramp_us < 0
  let settle_ramp_us = 0
end
if settle_ptat_ramp_us < 0
  let settle_ptat_ramp_us = 0
end
let settle_us = settle_enable_us
if settle_ramp_us > settle_us
  let settle_us = settle_ramp_us
end
if settle_ptat_enable_us > settle_us
  let settle_us = settle_ptat_enable_us
end
if settle_ptat_ramp_us > settle_us
  let settle_us = settle_ptat_ramp_us
end
if (core_final_e < 5e-6) or (core_final_r < 5e-6) or (ptat_final_e < 0.8e-6) or (ptat_final_r < 0.8e-6)
  echo "bias_start: a core is dead"
  let settle_us = 999
end
if (v(ok_enable)[length(v(ok_enable))-1] < half) or (v(ok_ramp)[length(v(ok_ramp))-1] < half)
  echo "bias_start: bias_ok is low at the end"
  let bias_ok_us = 999
end
let core_ua = core_final_e*1e6
let ib_ua = ib_final*1e6
let ip_dac_ua = ip_final*1e6
let supply_ua = supply_final*1e6
print settle_us
print settle_enable_us
print settle_ramp_us
print settle_ptat_enable_us
print settle_ptat_ramp_us
print bias_ok_us
print bias_ok_ramp_us
print core_ua
print ib_ua
print ip_dac_ua
print supply_ua
print logic_wait_ramp_us
.endc
.end
