startup: whole receiver from enable, calibration on transistors with the LO parked

* TOLERANCE
* Looser than the project's 1e-4: both seeds' offsets before and after trim came out the same to
* 0.1 uV, with 16 % fewer steps.
.option reltol=3e-4

.param enable_at=0.5u lo_run=0 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=1
.model cal_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.include bench/harness.sp

.tran 10n 47u

.control
set num_threads=1
save v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(cal_done) i(vsupply) v(xdut.rnd_int) v(xdut.bias_ok) v(xdut.strobe_int)
save v(code_i5) v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0)
save v(code_q5) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
save $load_vectors
run
let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn
let supply = v(vdd)[0]
let half = supply/2
let code_i = 32*(v(code_i5) gt half) + 16*(v(code_i4) gt half) + 8*(v(code_i3) gt half) + 4*(v(code_i2) gt half) + 2*(v(code_i1) gt half) + (v(code_i0) gt half)
let code_q = 32*(v(code_q5) gt half) + 16*(v(code_q4) gt half) + 8*(v(code_q3) gt half) + 4*(v(code_q2) gt half) + 2*(v(code_q1) gt half) + (v(code_q0) gt half)
wrdata calibration.txt v(bb_ip)-v(bb_in) v(bb_qp)-v(bb_qn) code_i code_q v(xdut.strobe_int) v(cal_done)

* SEQUENCE
meas tran t_bias_ok when v(xdut.bias_ok)=$&half rise=1
meas tran t_search when v(xdut.rnd_int)=$&half rise=1
meas tran t_cal_done when v(cal_done)=$&half rise=1
meas tran t_strobe when v(xdut.strobe_int)=$&half rise=1
meas tran t_strobe_fall when v(xdut.strobe_int)=$&half fall=1
let before_from = t_search - 2.5u
let before_to = t_search - 0.5u
let after_from = t_cal_done + 3u
let after_to = t_cal_done + 5u
let bias_ok_us = 1e6*t_bias_ok
let search_us = 1e6*t_search
let cal_done_us = 1e6*t_cal_done
let strobe_after_trial_us = 1e6*(t_strobe - t_search)
let strobe_high_us = 1e6*(t_strobe_fall - t_strobe)
let search_to_done_us = 1e6*(t_cal_done - t_search)

* ALIVE
meas tran idd_before avg i(vsupply) from=$&before_from to=$&before_to
let mixer_i = i_ip + i_in
let mixer_q = i_qp + i_qn
meas tran mixer_i_before avg mixer_i from=$&before_from to=$&before_to
meas tran mixer_q_before avg mixer_q from=$&before_from to=$&before_to
let idd_ma = -1e3*idd_before
let alive = (mixer_i_before gt 40u) and (mixer_i_before lt 200u) and (mixer_q_before gt 40u) and (mixer_q_before lt 200u)

* OFFSETS
meas tran i_ip_before avg i_ip from=$&before_from to=$&before_to
meas tran i_in_before avg i_in from=$&before_from to=$&before_to
meas tran i_qp_before avg i_qp from=$&before_from to=$&before_to
meas tran i_qn_before avg i_qn from=$&before_from to=$&before_to
meas tran i_ip_after avg i_ip from=$&after_from to=$&after_to
meas tran i_in_after avg i_in from=$&after_from to=$&after_to
meas tran i_qp_after avg i_qp from=$&after_from to=$&after_to
meas tran i_qn_after avg i_qn from=$&after_from to=$&after_to
meas tran v_ip_before avg v(bb_ip) from=$&before_from to=$&before_to
meas tran v_in_before avg v(bb_in) from=$&before_from to=$&before_to
meas tran v_qp_before avg v(bb_qp) from=$&before_from to=$&before_to
meas tran v_qn_before avg v(bb_qn) from=$&before_from to=$&before_to
meas tran v_ip_after avg v(bb_ip) from=$&after_from to=$&after_to
meas tran v_in_after avg v(bb_in) from=$&after_from to=$&after_to
meas tran v_qp_after avg v(bb_qp) from=$&after_from to=$&after_to
meas tran v_qn_after avg v(bb_qn) from=$&after_from to=$&after_to
meas tran code_i_final find code_i at=$&after_to
meas tran code_q_final find code_q at=$&after_to

* LOAD RESISTANCES
* The LO is parked, so the window before the search is this run's own operating point.
let r_ip = (supply - v_ip_before)/i_ip_before
let r_in = (supply - v_in_before)/i_in_before
let r_qp = (supply - v_qp_before)/i_qp_before
let r_qn = (supply - v_qn_before)/i_qn_before

if alive
  print idd_ma bias_ok_us search_us cal_done_us code_i_final code_q_final
  print strobe_after_trial_us strobe_high_us search_to_done_us
  print i_ip_before i_in_before i_qp_before i_qn_before i_ip_after i_in_after i_qp_after i_qn_after
  print r_ip r_in r_qp r_qn
  let voltage_i_after_mv = 1e3*(v_ip_after - v_in_after)
  let voltage_q_after_mv = 1e3*(v_qp_after - v_qn_after)
  print voltage_i_after_mv voltage_q_after_mv
else
  echo "receiver not alive: mixer currents $&mixer_i_before $&mixer_q_before"
end
.endc
.end
