lo_path: LO input, divider, I and Q drivers and mixers with the LO running at 3.68 GHz

.param vdd=1.2
.param flo=3.68g
.param period={1/flo}
.param edge=50p
.include ../circuit/divider.sp

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en 0 {vdd}

* BIAS
xbias en bias_ok ib_lna ib_loin ib_lat1 ib_lat2 ib_drvi ib_drvq ib_mixi ib_mixq ip_daci ip_dacq vdd 0 bias
* Outputs without a consumer here get a resistor near their consumer's port voltage.
rlna ib_lna 0 40k
rdaci ip_daci 0 300k
rdacq ip_dacq 0 300k

* LO SOURCE
* The 0-100 % edge of 50 ps is the 30 ps 20-80 % edge of the pins.
vlop lo_src_p 0 pulse({vdd-0.5} {vdd-0.1} 100p {edge} {edge} {period/2-edge} {period})
vlon lo_src_n 0 pulse({vdd-0.1} {vdd-0.5} 100p {edge} {edge} {period/2-edge} {period})
rlop lo_src_p lo2x_p 50
rlon lo_src_n lo2x_n 50

* QUIET RF FROM THE LNA
vrf rf_cm 0 {vdd/2}
rrfp rf_cm rf_p 50
rrfn rf_cm rf_n 50
xwrfp rf_p 0 cparasitic c=30f
xwrfn rf_n 0 cparasitic c=30f

* LO PATH
xloin lo2x_p lo2x_n clk_p clk_n ib_loin en vdd 0 lo_input
xdiv clk_p clk_n i_p i_n q_p q_n ib_lat1 ib_lat2 en vdd 0 divider
xdrvi i_p i_n loi_p loi_n ib_drvi en vdd 0 lo_driver
xdrvq q_p q_n loq_p loq_n ib_drvq en vdd 0 lo_driver
xwclkp clk_p 0 cparasitic c=20f
xwclkn clk_n 0 cparasitic c=20f
xwip i_p 0 cparasitic c=20f
xwin i_n 0 cparasitic c=20f
xwqp q_p 0 cparasitic c=20f
xwqn q_n 0 cparasitic c=20f
xwlip loi_p 0 cparasitic c=20f
xwlin loi_n 0 cparasitic c=20f
xwlqp loq_p 0 cparasitic c=20f
xwlqn loq_n 0 cparasitic c=20f

* RF PROBE
* A tone at 9/8 of the carrier beats once over 8 divided periods from 8 ns. The beat in each
* channel's load currents gives its conversion from the mixer inputs, as the model takes it.
.param probe_freq={flo*9/16}
bprobe_p 0 rf_p i=50u*sin(2*pi*{probe_freq}*time)
bprobe_n 0 rf_n i=-50u*sin(2*pi*{probe_freq}*time)

* MIXERS
xmixi rf_p rf_n loi_p loi_n bb_ip bb_in ib_mixi en vdd 0 mixer
xmixq rf_p rf_n loq_p loq_n bb_qp bb_qn ib_mixq en vdd 0 mixer

* BASEBAND LOADS
cbip bb_ip 0 2p
cbin bb_in 0 2p
cbqp bb_qp 0 2p
cbqn bb_qn 0 2p
xwbip bb_ip 0 cparasitic c=20f
xwbin bb_in 0 cparasitic c=20f
xwbqp bb_qp 0 cparasitic c=20f
xwbqn bb_qn 0 cparasitic c=20f

* PIN STEP
.include pin_step.sp

* DIVIDER STATE WITH THE LO PARKED
* The op point sees the parked LO (clk_n high), so the master holds and the slave follows it.
.nodeset v(i_p)={vdd} v(i_n)={vdd-0.4} v(q_p)={vdd} v(q_n)={vdd-0.4}

.option method=gear reltol=1e-4

.control
set num_threads=1
op

* LOAD RESISTANCES FROM THE OP POINT
let supply = v(vdd)
set supply = $&supply
let r_ip = (supply - v(bb_ip)) / (@n.xmixi.xms1.nsg13_lv_nmos[ids] + @n.xmixi.xms3.nsg13_lv_nmos[ids])
set r_ip = $&r_ip
let r_in = (supply - v(bb_in)) / (@n.xmixi.xms2.nsg13_lv_nmos[ids] + @n.xmixi.xms4.nsg13_lv_nmos[ids])
set r_in = $&r_in
let r_qp = (supply - v(bb_qp)) / (@n.xmixq.xms1.nsg13_lv_nmos[ids] + @n.xmixq.xms3.nsg13_lv_nmos[ids])
set r_qp = $&r_qp
let r_qn = (supply - v(bb_qn)) / (@n.xmixq.xms2.nsg13_lv_nmos[ids] + @n.xmixq.xms4.nsg13_lv_nmos[ids])
set r_qn = $&r_qn

* TRANSIENT
save i(vdd) v(i_p) v(i_n) v(q_p) v(q_n)
save v(xmixi.sp) v(xmixi.sn) v(xmixq.sp) v(xmixq.sn)
save v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
save v(xmixi.xp) v(xmixi.xn) v(xmixq.xp) v(xmixq.xn)
save @n.xmixi.xms1.nsg13_lv_nmos[ids] @n.xmixi.xms2.nsg13_lv_nmos[ids] @n.xmixi.xms3.nsg13_lv_nmos[ids] @n.xmixi.xms4.nsg13_lv_nmos[ids]
save @n.xmixq.xms1.nsg13_lv_nmos[ids] @n.xmixq.xms2.nsg13_lv_nmos[ids] @n.xmixq.xms3.nsg13_lv_nmos[ids] @n.xmixq.xms4.nsg13_lv_nmos[ids]
save @n.xmixi.xms1.nsg13_lv_nmos[vdss] @n.xmixi.xms2.nsg13_lv_nmos[vdss] @n.xmixi.xms3.nsg13_lv_nmos[vdss] @n.xmixi.xms4.nsg13_lv_nmos[vdss]
save @n.xmixq.xms1.nsg13_lv_nmos[vdss] @n.xmixq.xms2.nsg13_lv_nmos[vdss] @n.xmixq.xms3.nsg13_lv_nmos[vdss] @n.xmixq.xms4.nsg13_lv_nmos[vdss]
save v(rf_p) v(rf_n)
* After the conversion window the pins are held, stepped and held again, each for as long as that
* window, so the probe's beat averages out, and the step is taken against the mean of the two held
* windows, so a slow drift of the mixer currents drops out.
alter @vstep_on[pulse] = [ 0 1 12.4n 20p 20p 1 2 ]
alter @vstep_size[pulse] = [ 0 20m 17n 20p 20p 4.5n 1 ]
tran 1p 26.1n 0 2p

* WINDOW OF FIVE DIVIDED PERIODS AFTER 8 NS
let lo_period = 1/3.68e9
let start = 8e-9
let stop = start + 10*lo_period
let di = v(i_p) - v(i_n)
let dq = v(q_p) - v(q_n)

* DIVIDER PERIOD AND QUADRATURE
* A failed meas keeps the old value, so the crossings start at zero and a dead divider reads as such.
let i_rise1 = 0
let i_rise2 = 0
let i_fall1 = 0
let q_rise1 = 0
let q_fall1 = 0
meas tran i_rise1 when di=0 rise=1 from=$&start
meas tran i_rise2 when di=0 rise=2 from=$&start
meas tran i_fall1 when di=0 fall=1 from=$&start
meas tran q_rise1 when dq=0 rise=1 from=$&i_rise1
meas tran q_fall1 when dq=0 fall=1 from=$&i_fall1
let divided_period = i_rise2 - i_rise1
let iq_phase_deg = 180*(q_rise1 - i_rise1 + q_fall1 - i_fall1)/divided_period

* SWITCH GATE SWING
let gate_i = v(xmixi.sp) - v(xmixi.sn)
let gate_q = v(xmixq.sp) - v(xmixq.sn)
meas tran swing_i pp gate_i from=$&start to=$&stop
meas tran swing_q pp gate_q from=$&start to=$&stop
let gate_swing_vppd = min(swing_i, swing_q)

* ON-SWITCH SATURATION MARGIN
let sat_i1 = v(bb_ip) - v(xmixi.xp) - @n.xmixi.xms1.nsg13_lv_nmos[vdss]
let sat_i2 = v(bb_in) - v(xmixi.xp) - @n.xmixi.xms2.nsg13_lv_nmos[vdss]
let sat_i3 = v(bb_ip) - v(xmixi.xn) - @n.xmixi.xms3.nsg13_lv_nmos[vdss]
let sat_i4 = v(bb_in) - v(xmixi.xn) - @n.xmixi.xms4.nsg13_lv_nmos[vdss]
let sat_q1 = v(bb_qp) - v(xmixq.xp) - @n.xmixq.xms1.nsg13_lv_nmos[vdss]
let sat_q2 = v(bb_qn) - v(xmixq.xp) - @n.xmixq.xms2.nsg13_lv_nmos[vdss]
let sat_q3 = v(bb_qp) - v(xmixq.xn) - @n.xmixq.xms3.nsg13_lv_nmos[vdss]
let sat_q4 = v(bb_qn) - v(xmixq.xn) - @n.xmixq.xms4.nsg13_lv_nmos[vdss]
meas tran margin_i1 min sat_i1 from=$&start to=$&stop
meas tran margin_i2 min sat_i2 from=$&start to=$&stop
meas tran margin_i3 min sat_i3 from=$&start to=$&stop
meas tran margin_i4 min sat_i4 from=$&start to=$&stop
meas tran margin_q1 min sat_q1 from=$&start to=$&stop
meas tran margin_q2 min sat_q2 from=$&start to=$&stop
meas tran margin_q3 min sat_q3 from=$&start to=$&stop
meas tran margin_q4 min sat_q4 from=$&start to=$&stop
let sat_margin_v = min(min(min(margin_i1, margin_i2), min(margin_i3, margin_i4)), min(min(margin_q1, margin_q2), min(margin_q3, margin_q4)))

* LOAD CURRENTS AND OUTPUT COMMON MODE
let load_ip = @n.xmixi.xms1.nsg13_lv_nmos[ids] + @n.xmixi.xms3.nsg13_lv_nmos[ids]
let load_in = @n.xmixi.xms2.nsg13_lv_nmos[ids] + @n.xmixi.xms4.nsg13_lv_nmos[ids]
let load_qp = @n.xmixq.xms1.nsg13_lv_nmos[ids] + @n.xmixq.xms3.nsg13_lv_nmos[ids]
let load_qn = @n.xmixq.xms2.nsg13_lv_nmos[ids] + @n.xmixq.xms4.nsg13_lv_nmos[ids]
meas tran current_ip avg load_ip from=$&start to=$&stop
meas tran current_in avg load_in from=$&start to=$&stop
meas tran current_qp avg load_qp from=$&start to=$&stop
meas tran current_qn avg load_qn from=$&start to=$&stop
let cm_i = $supply - ($r_ip*current_ip + $r_in*current_in)/2
let cm_q = $supply - ($r_qp*current_qp + $r_qn*current_qn)/2
let cm_out_v = min(cm_i, cm_q)

* CONVERSION FROM THE MIXER INPUTS
* Sine-referenced phasors: re is 2/T times the integral against sin, im against cos
let conversion_to = start + 16*lo_period
let conversion_span = conversion_to - start
let w_probe = 2*pi*3.68e9*9/16
let w_beat = 2*pi*3.68e9/16
let mixer_in = v(rf_p) - v(rf_n)
let beat_i = load_in - load_ip
let beat_q = load_qn - load_qp
let probe_sin = mixer_in*sin(w_probe*time)
let probe_cos = mixer_in*cos(w_probe*time)
let beat_i_cos = beat_i*cos(w_beat*time)
let beat_i_sin = beat_i*sin(w_beat*time)
let beat_q_cos = beat_q*cos(w_beat*time)
let beat_q_sin = beat_q*sin(w_beat*time)
foreach part probe_sin probe_cos beat_i_cos beat_i_sin beat_q_cos beat_q_sin
  meas tran integral_$part integ $part from=$&start to=$&conversion_to
end
let probe_re = 2*integral_probe_sin/conversion_span
let probe_im = 2*integral_probe_cos/conversion_span
let beat_i_cos_part = 2*integral_beat_i_cos/conversion_span
let beat_i_sin_part = 2*integral_beat_i_sin/conversion_span
let beat_q_cos_part = 2*integral_beat_q_cos/conversion_span
let beat_q_sin_part = 2*integral_beat_q_sin/conversion_span
let r_ip = $r_ip
let r_in = $r_in
let r_qp = $r_qp
let r_qn = $r_qn
print probe_re probe_im beat_i_cos_part beat_i_sin_part beat_q_cos_part beat_q_sin_part
print r_ip r_in r_qp r_qn current_ip current_in current_qp current_qn

* NODE OUTPUT RESISTANCE FROM THE PIN STEP
* v_ip and the others are the pin voltages over the conversion window.
let held_from = 12.62e-9
let held_to = held_from + 16*lo_period
let step_from = 17.22e-9
let step_to = step_from + 16*lo_period
let back_from = 21.72e-9
let back_to = back_from + 16*lo_period
foreach node ip in qp qn
  meas tran v_$node avg v(bb_$node) from=$&start to=$&conversion_to
  meas tran v_$node[]_before avg v(bb_$node) from=$&held_from to=$&held_to
  meas tran v_$node[]_step avg v(bb_$node) from=$&step_from to=$&step_to
  meas tran v_$node[]_after avg v(bb_$node) from=$&back_from to=$&back_to
  meas tran load_$node[]_before avg load_$node from=$&held_from to=$&held_to
  meas tran load_$node[]_step avg load_$node from=$&step_from to=$&step_to
  meas tran load_$node[]_after avg load_$node from=$&back_from to=$&back_to
  let v_$node[]_held = 0.5*(v_$node[]_before + v_$node[]_after)
  let load_$node[]_held = 0.5*(load_$node[]_before + load_$node[]_after)
end

* Each channel's differential output resistance, the harmonic mean of its two sides', stands for both
* sides, as in the gain bench, because the sides' own figures keep a little drift.
let step_ok = 1
foreach channel i q
  let step_v = (v_$channel[]p_step - v_$channel[]n_step) - (v_$channel[]p_held - v_$channel[]n_held)
  let step_i = (load_$channel[]p_step - load_$channel[]n_step) - (load_$channel[]p_held - load_$channel[]n_held)
  let ro_$channel = step_v/step_i
  let step_ok = step_ok and (ro_$channel gt 1e3) and (abs(step_v - 0.02) lt 0.2m)
end
let ro_ip = ro_i
let ro_in = ro_i
let ro_qp = ro_q
let ro_qn = ro_q

* SUPPLY CURRENT
meas tran supply_avg avg i(vdd) from=$&start to=$&stop
let idd_ma = -1000*supply_avg

* LIVENESS AND FIGURES
let mixer_ua = 1e6*min(current_ip + current_in, current_qp + current_qn)
let divider_alive = abs(divided_period*3.68e9/2 - 1) lt 0.01
if divider_alive and (mixer_ua gt 30) and step_ok
  print v_ip v_in v_qp v_qn ro_ip ro_in ro_qp ro_qn
  print iq_phase_deg gate_swing_vppd sat_margin_v cm_out_v idd_ma
else
  echo lo_path is not alive: divider, mixer current or pin step missing
  print divided_period mixer_ua ro_ip ro_in ro_qp ro_qn
end
.endc
.end
