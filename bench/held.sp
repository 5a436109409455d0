* The trim command includes this after the corner's header and netlist and a cal_core table that holds
* the codes found by the model's calibration from the operating point on.

* TOLERANCE
* Looser than the project's 1e-4 for these runs only: at tt it moved the node currents by 0.08 %
* and the offsets by 0.07 mV, and took 28 % fewer steps.
.option reltol=3e-4

.param enable_at=0 lo_run=1 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.include bench/harness.sp

* PIN CLAMPS
* As in the parameter run, with no trial offset. Free pins start at the parked LO's offset, which the
* pole keeps through the window, and at tt that moved the result by 1.1 mV on a seed whose pins
* started 15 mV apart.
vtrial_i trial_i 0 0
vtrial_q trial_q 0 0

* PIN STEP
* As in the parameter run, the clamps alternate between +30 and -30 mV of differential voltage
* through the window, one period of the divided LO each.
.param carrier={lo_freq/2} half_period={1/carrier} window_from=5n window_to={window_from + 4/carrier}
.csparam window_from={window_from}
.csparam window_to={window_to}
vpin_step pin_step 0 pwl(0 0 {window_from - 20p} 0 {window_from} 30
+ {window_from + half_period - 20p} 30 {window_from + half_period} -30
+ {window_from + 2*half_period - 20p} -30 {window_from + 2*half_period} 30
+ {window_from + 3*half_period - 20p} 30 {window_from + 3*half_period} -30
+ {window_to} -30 {window_to + 20p} 0)
.include bench/pin_clamps.sp

* DIVIDER START STATE
.nodeset v(xdut.div_ip)={vdd} v(xdut.div_in)={vdd-0.4} v(xdut.div_qp)={vdd} v(xdut.div_qn)={vdd-0.4}

.control
set num_threads=1
save v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(cm_i) v(cm_q) i(vsupply) v(xdut.loi_p) v(xdut.loi_n) v(pin_step)
save v(code_i5) v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0)
save v(code_q5) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0) @n.xdut.xmix_i.xms1.nsg13_lv_nmos[vth]
save $load_vectors

* LO RUNNING, RF QUIET, CODES HELD
* The window matches the parameter run's: 4 periods of the divided LO from 5 ns.
tran 1p $&window_to 0 1n
let switch_vth_mv = 1e3*@n.xdut.xmix_i.xms1.nsg13_lv_nmos[vth][0]
print switch_vth_mv

let supply = v(vdd)[0]
let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn
let r_ip = (supply - v(bb_ip)[0])/(i_ip[0] - (v(cm_i)[0] - v(bb_ip)[0]))
let r_in = (supply - v(bb_in)[0])/(i_in[0] - (v(cm_i)[0] - v(bb_in)[0]))
let r_qp = (supply - v(bb_qp)[0])/(i_qp[0] - (v(cm_q)[0] - v(bb_qp)[0]))
let r_qn = (supply - v(bb_qn)[0])/(i_qn[0] - (v(cm_q)[0] - v(bb_qn)[0]))
print r_ip r_in r_qp r_qn
meas tran i_ip_after avg i_ip from=$&window_from to=$&window_to
meas tran i_in_after avg i_in from=$&window_from to=$&window_to
meas tran i_qp_after avg i_qp from=$&window_from to=$&window_to
meas tran i_qn_after avg i_qn from=$&window_from to=$&window_to

* NODE OUTPUT RESISTANCE FROM THE PIN STEP
* Each channel's differential output resistance for both sides, as in the parameter run
let step_sign = v(pin_step)/30
let high_half = (step_sign + 1)/2
let low_half = (1 - step_sign)/2
foreach channel i q
  let diff_v = v(bb_$channel[]p) - v(bb_$channel[]n)
  let diff_i = i_$channel[]p - i_$channel[]n
  foreach half high low
    let weight = $half[]_half
    let weighted_v = weight*diff_v
    let weighted_i = weight*diff_i
    meas tran weight_$half integ weight from=$&window_from to=$&window_to
    meas tran v_$half integ weighted_v from=$&window_from to=$&window_to
    meas tran i_$half integ weighted_i from=$&window_from to=$&window_to
  end
  let step_v_$channel = v_high/weight_high - v_low/weight_low
  let ro_$channel = step_v_$channel/(i_high/weight_high - i_low/weight_low)
end
foreach node ip in qp qn
  meas tran v_$node avg v(bb_$node) from=$&window_from to=$&window_to
end
let ro_ip = ro_i
let ro_in = ro_i
let ro_qp = ro_q
let ro_qn = ro_q
let step_ok = (ro_i gt 1e3) and (ro_q gt 1e3) and (step_v_i gt 36m) and (step_v_i lt 61m) and (step_v_q gt 36m) and (step_v_q lt 61m)
let supply_v = supply
print supply_v v_ip v_in v_qp v_qn ro_ip ro_in ro_qp ro_qn

* ALIVE
let half = supply/2
let code_i = 32*(v(code_i5)[0] gt half) + 16*(v(code_i4)[0] gt half) + 8*(v(code_i3)[0] gt half) + 4*(v(code_i2)[0] gt half) + 2*(v(code_i1)[0] gt half) + (v(code_i0)[0] gt half)
let code_q = 32*(v(code_q5)[0] gt half) + 16*(v(code_q4)[0] gt half) + 8*(v(code_q3)[0] gt half) + 4*(v(code_q2)[0] gt half) + 2*(v(code_q1)[0] gt half) + (v(code_q0)[0] gt half)
let lo_diff = v(xdut.loi_p) - v(xdut.loi_n)
let mixer_i = i_ip + i_in
meas tran mixer_avg avg mixer_i from=$&window_from to=$&window_to
meas tran lo_swing pp lo_diff from=$&window_from to=$&window_to
print code_i code_q
if (mixer_avg gt 40u) and (mixer_avg lt 250u) and (lo_swing gt 0.3) and step_ok
  print i_ip_after i_in_after i_qp_after i_qn_after
else
  echo "held receiver not alive: mixer current $&mixer_avg, LO swing $&lo_swing, output resistances $&ro_ip $&ro_in $&ro_qp $&ro_qn ohm"
end
.endc
