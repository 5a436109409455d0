power_up: slow supply ramp with enable high, the enable pulse that must follow, then a supply step

* SUPPLY
* 1 V/ms to 1.32 V, then a step to 1.08 V once calibration has finished
vsupply vdd 0 pwl(0 0 1.32m 1.32 1.44m 1.32 1.441m 1.08)

* ENABLE
* The modem holds enable high through the ramp, then pulses it low once vdd is in range.
venable_src enable_src 0 pwl(0 0 1.32m 1.32 1.34m 1.32 1.3401m 0 1.35m 0 1.3501m 1.32)
xenable enable enable_src vdd 0 sg13g2_buf_1
vclock_src clock_src 0 pulse(0 1.32 1u 2n 2n 998n 2u)
xclock cal_clk clock_src vdd 0 sg13g2_buf_1

* BIAS
xbias enable bias_ok ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ip_i ip_q vdd 0 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload7 ib7 ib7 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_i ip_i ip_i 0 0 sg13_lv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xload_q ip_q ip_q 0 0 sg13_lv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* CALIBRATION LOGIC
* Comparators tied high drive both codes to full scale, which marks a completed search.
.model cal_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.model logic_in adc_bridge(in_low=0.6 in_high=0.6)
.model logic_out dac_bridge(out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n)
xtie high vdd 0 sg13g2_tiehi
arx [cal_clk enable bias_ok high high] [d_clk d_en d_ok d_ci d_cq] logic_in
alogic [d_clk d_en d_ok d_ci d_cq]
+ [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_rnd d_strobe d_done] cal_core
atx [d_rnd d_done d_ci0] [search cal_done code_i0] logic_out

.control
set num_threads=1
save v(vdd) v(bias_ok) v(search) v(cal_done) v(code_i0)
tran 20n 1.5m 0 20n

* FIRST CALIBRATION, DURING THE RAMP
meas tran t_bias_ok when v(bias_ok)=0.6 rise=1
meas tran t_first_done when v(cal_done)=0.6 rise=1
meas tran vdd_at_bias_ok find v(vdd) at=t_bias_ok
meas tran vdd_at_first_done_v find v(vdd) at=t_first_done

* CALIBRATION AFTER THE ENABLE PULSE
meas tran t_reset when v(cal_done)=0.6 fall=1
meas tran t_second_done when v(cal_done)=0.6 rise=2
meas tran vdd_at_second_done_v find v(vdd) at=t_second_done

* SUPPLY STEP AFTER CALIBRATION
meas tran done_min_after_step min v(cal_done) from=1.44m to=1.5m
meas tran code_min_after_step min v(code_i0) from=1.44m to=1.5m
meas tran bias_ok_min_after_step min v(bias_ok) from=1.44m to=1.5m
meas tran searches_after_step_v max v(search) from=1.44m to=1.5m
let bias_ok_at_v = vdd_at_bias_ok
let first_done_ms = 1e3*t_first_done
let second_done_ms = 1e3*t_second_done
let reset_ms = 1e3*t_reset
let codes_held = (done_min_after_step gt 0.6) and (code_min_after_step gt 0.6) and (searches_after_step_v lt 0.6)
print bias_ok_at_v first_done_ms vdd_at_first_done_v reset_ms second_done_ms vdd_at_second_done_v
print bias_ok_min_after_step codes_held
.endc
.end
