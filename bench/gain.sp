gain: whole receiver at zero IF with the LO at both band edges, windows with RF quiet, at 0 deg, at 90 deg and with the pins stepped

* TOLERANCE
* Looser than the project's 1e-4: the gain at ss_cold moved by 0.001 dB and took 10 % fewer steps.
* With the largest step raised to 100 ps as well it moved by 0.03 dB, so that stays at 4 ps.
.option reltol=3e-4

.param vdd=1.2
.param enable_at=0 lo_run=1 lo_freq=3.61g rf_emf=2.83m rf_phase=0 clock_run=0
.param lo_low=3.61g lo_high=3.76g lo_centre=3.68g
.include bench/harness.sp
.csparam supply={vdd}
.csparam lo_low={lo_low}
.csparam lo_high={lo_high}
.csparam lo_centre={lo_centre}
.csparam rf_emf={rf_emf}

* LOGIC HELD IN RESET
.include bench/logic_reset.sp

* PIN STEP
.include bench/pin_step.sp

* SWITCH STEERING FOR THE POLE
* With the LO parked the AC-coupled gates sit balanced, which is not the running state. For the .ac
* only, each gate is pulled 0.23 V off its own bias level through 1 kohm, raised to 1 Tohm after it.
vsteer_ip steer_ip xdut.xmix_i.vsw 0.25
vsteer_in steer_in xdut.xmix_i.vsw -0.25
vsteer_qp steer_qp xdut.xmix_q.vsw 0.25
vsteer_qn steer_qn xdut.xmix_q.vsw -0.25
rsteer_ip steer_ip xdut.xmix_i.sp 1k
rsteer_in steer_in xdut.xmix_i.sn 1k
rsteer_qp steer_qp xdut.xmix_q.sp 1k
rsteer_qn steer_qn xdut.xmix_q.sn 1k

* POLE INJECTION
iinject_i bb_in bb_ip dc 0 ac 1
iinject_q bb_qn bb_qp dc 0 ac 1

.control
set num_threads=1
let half = supply/2
let emf_half = rf_emf/2

* BASEBAND POLE
* The results are declared before the .ac, so that they outlive its plot.
let pole_i_khz = 0
let pole_q_khz = 0
let pole_ok = 0
ac dec 20 10k 10meg
let z_i = mag(v(bb_ip) - v(bb_in))
let z_q = mag(v(bb_qp) - v(bb_qn))
wrdata baseband.txt z_i z_q
meas ac z_i_low find z_i at=10k
meas ac z_q_low find z_q at=10k
let z_i_corner = z_i_low/sqrt(2)
let z_q_corner = z_q_low/sqrt(2)
let pole_i = 0
let pole_q = 0
meas ac pole_i when z_i=$&z_i_corner fall=1
meas ac pole_q when z_q=$&z_q_corner fall=1
let pole_i_khz = 1e-3*pole_i
let pole_q_khz = 1e-3*pole_q
let pole_ok = (pole_i_khz gt 280) and (pole_i_khz lt 520) and (pole_q_khz gt 280) and (pole_q_khz lt 520)

* ONE TRANSIENT FOR EACH BAND EDGE
* Each edge runs its own transient with the RF changed between windows, so the LO path starts up
* once an edge. Every boundary falls on a whole RF period, so the 0 deg RF starts at a zero
* crossing. The LO path gets 13 ns from its parked start, which it needs at ss_cold, and the RF path
* gets 4 LO periods after each change.
* Values that outlive each edge's plots are kept in the const plot.
setplot const
let power_mw = 0
let gm_sat_margin_v = 10
let switch_sat_margin_v = 10
let gate_swing_vppd = 10
set edges = ( low high )
foreach edge $edges
  * reset brings back the logic table's reset outputs, which a second transient would otherwise start
  * without (codes 000000), and with it the steering resistors, which the transients must not see.
  reset
  alter rsteer_ip = 1e12
  alter rsteer_in = 1e12
  alter rsteer_qp = 1e12
  alter rsteer_qn = 1e12
  setplot const
  let lo_freq = lo_$edge
  let lo_period = 1/lo_freq
  let rf_freq = lo_freq/2
  let lo_width = lo_period/2 - 50p
  let lo_top = supply - 0.1
  let lo_bottom = supply - 0.5
  let from_quiet = 48*lo_period
  let to_quiet = 64*lo_period
  let hold_at = 64.5*lo_period
  let from_held = 65.5*lo_period
  let to_held = 69.5*lo_period
  let step_at = 70*lo_period
  let from_step = 71*lo_period
  let to_step = 75*lo_period
  let back_at = 75.5*lo_period
  let from_back = 76.5*lo_period
  let to_back = 80.5*lo_period
  let release_at = 81*lo_period
  let rf_on = 82*lo_period
  let from_rf0 = 86*lo_period
  let to_rf0 = 102*lo_period
  let from_rf90 = 106*lo_period
  let to_rf90 = 122*lo_period
  let stop = to_rf90 + 10e-12
  alter @vlo_p[pulse] = [ $&lo_bottom $&lo_top 0 50p 50p $&lo_width $&lo_period ]
  alter @vlo_n[pulse] = [ $&lo_top $&lo_bottom 0 50p 50p $&lo_width $&lo_period ]
  alter @vrf_p[sin] = [ 0 0 $&rf_freq 0 0 0 ]
  alter @vrf_n[sin] = [ 0 0 $&rf_freq 0 0 0 ]
  let hold_width = release_at - hold_at
  alter @vstep_on[pulse] = [ 0 1 $&hold_at 20p 20p $&hold_width 2 ]
  let step_width = back_at - step_at
  alter @vstep_size[pulse] = [ 0 20m $&step_at 20p 20p $&step_width 2 ]
  delete all

  * SAVED VECTORS
  * delete all also clears the saves, so they are given again for each edge.
  save v(vdd) i(vsupply) v(rf_p) v(rf_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.bias_ok)
  save v(code_i5) v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0)
  save v(code_q5) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
  save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
  save v(xdut.xmix_i.sp) v(xdut.xmix_i.sn) v(xdut.xmix_q.sp) v(xdut.xmix_q.sn)
  save v(xdut.xmix_i.xp) v(xdut.xmix_i.xn) v(xdut.xmix_q.xp) v(xdut.xmix_q.xn)
  save @n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids]
  save @n.xdut.xmix_i.xmgp.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xmgn.nsg13_lv_nmos[vdss]
  save @n.xdut.xmix_q.xmgp.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xmgn.nsg13_lv_nmos[vdss]
  save @n.xdut.xmix_i.xms1.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xms2.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xms3.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xms4.nsg13_lv_nmos[vdss]
  save @n.xdut.xmix_q.xms1.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xms2.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xms3.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xms4.nsg13_lv_nmos[vdss]
  save $load_vectors
  * PIN STEP WITH RF QUIET
  * After the quiet window the pins are held where they are, stepped by 20 mV, held again and let go
  * at the voltage that they had, before the RF starts. The step is taken against the mean of the two
  * held windows, so a slow drift of the mixer currents drops out.
  stop when time > $&rf_on
  tran 1p $&stop 0 4p
  delete all
  alter @vrf_p[sin] = [ 0 $&emf_half $&rf_freq 0 0 0 ]
  alter @vrf_n[sin] = [ 0 -$&emf_half $&rf_freq 0 0 0 ]
  stop when time > $&to_rf0
  resume
  delete all
  alter @vrf_p[sin] = [ 0 $&emf_half $&rf_freq 0 0 90 ]
  alter @vrf_n[sin] = [ 0 -$&emf_half $&rf_freq 0 0 90 ]
  resume

  let i_ip = $load_ip
  let i_in = $load_in
  let i_qp = $load_qp
  let i_qn = $load_qn

  * ALIVE
  * A failed meas keeps the value that its name held, so every crossing starts at zero.
  let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids][0]
  let bias_ok = v(xdut.bias_ok)[0] gt half
  let mixer_i = i_ip + i_in
  let mixer_q = i_qp + i_qn
  let drive_i = v(xdut.loi_p) - v(xdut.loi_n)
  let drive_q = v(xdut.loq_p) - v(xdut.loq_n)
  let edge_alive = (bias_ua gt 5) and bias_ok

  * MID-SCALE CODES
  let code_i = 32*(v(code_i5) gt half) + 16*(v(code_i4) gt half) + 8*(v(code_i3) gt half) + 4*(v(code_i2) gt half) + 2*(v(code_i1) gt half) + (v(code_i0) gt half)
  let code_q = 32*(v(code_q5) gt half) + 16*(v(code_q4) gt half) + 8*(v(code_q3) gt half) + 4*(v(code_q2) gt half) + 2*(v(code_q1) gt half) + (v(code_q0) gt half)
  meas tran code_i_low min code_i from=$&from_quiet to=$&to_rf90
  meas tran code_i_high max code_i from=$&from_quiet to=$&to_rf90
  meas tran code_q_low min code_q from=$&from_quiet to=$&to_rf90
  meas tran code_q_high max code_q from=$&from_quiet to=$&to_rf90
  let codes_ok = (code_i_low eq 32) and (code_i_high eq 32) and (code_q_low eq 32) and (code_q_high eq 32)
  if codes_ok eq 0
    echo "$edge edge: the DAC codes left mid-scale, I $&code_i_low to $&code_i_high, Q $&code_q_low to $&code_q_high"
  end
  let edge_alive = edge_alive and codes_ok
  foreach tag quiet rf0 rf90
    let from = from_$tag
    let to = to_$tag
    meas tran i_ip_$tag avg i_ip from=$&from to=$&to
    meas tran i_in_$tag avg i_in from=$&from to=$&to
    meas tran i_qp_$tag avg i_qp from=$&from to=$&to
    meas tran i_qn_$tag avg i_qn from=$&from to=$&to
    meas tran mixer_i_avg avg mixer_i from=$&from to=$&to
    meas tran mixer_q_avg avg mixer_q from=$&from to=$&to
    let first_i = 0
    let last_i = 0
    let first_q = 0
    let last_q = 0
    meas tran first_i when drive_i=0 cross=1 from=$&from
    meas tran last_i when drive_i=0 cross=16 from=$&from
    meas tran first_q when drive_q=0 cross=1 from=$&from
    meas tran last_q when drive_q=0 cross=16 from=$&from
    let toggle_i = abs((last_i - first_i)/(15*lo_period) - 1) lt 0.05
    let toggle_q = abs((last_q - first_q)/(15*lo_period) - 1) lt 0.05
    let mixer_ok = (mixer_i_avg gt 40u) and (mixer_i_avg lt 200u) and (mixer_q_avg gt 40u) and (mixer_q_avg lt 200u)
    if (toggle_i and toggle_q and mixer_ok) eq 0
      echo "$edge edge, $tag window not alive: divider toggling $&toggle_i $&toggle_q, mixer currents $&mixer_i_avg $&mixer_q_avg"
    end
    let edge_alive = edge_alive and toggle_i and toggle_q and mixer_ok
  end

  * LOAD RESISTANCES FROM THE OPERATING POINT
  let r_ip = (supply - v(bb_ip)[0])/i_ip[0]
  let r_in = (supply - v(bb_in)[0])/i_in[0]
  let r_qp = (supply - v(bb_qp)[0])/i_qp[0]
  let r_qn = (supply - v(bb_qn)[0])/i_qn[0]

  * NODE OUTPUT RESISTANCE FROM THE PIN STEP
  * Each node's voltage and current change between the held windows and the stepped one
  foreach node ip in qp qn
    meas tran i_$node[]_before avg i_$node from=$&from_held to=$&to_held
    meas tran i_$node[]_step avg i_$node from=$&from_step to=$&to_step
    meas tran i_$node[]_after avg i_$node from=$&from_back to=$&to_back
    meas tran v_$node[]_before avg v(bb_$node) from=$&from_held to=$&to_held
    meas tran v_$node[]_step avg v(bb_$node) from=$&from_step to=$&to_step
    meas tran v_$node[]_after avg v(bb_$node) from=$&from_back to=$&to_back
    let i_$node[]_held = 0.5*(i_$node[]_before + i_$node[]_after)
    let v_$node[]_held = 0.5*(v_$node[]_before + v_$node[]_after)
    let ro_$node = (v_$node[]_step - v_$node[]_held)/(i_$node[]_step - i_$node[]_held)
  end

  * Each side's own figure keeps tenths of a microampere of drift that the held windows do not
  * remove, while the two sides' difference does not drift. The gain takes each channel's
  * differential output resistance, the harmonic mean of its two sides', for both sides.
  foreach channel i q
    let step_v = (v_$channel[]p_step - v_$channel[]n_step) - (v_$channel[]p_held - v_$channel[]n_held)
    let step_i = (i_$channel[]p_step - i_$channel[]n_step) - (i_$channel[]p_held - i_$channel[]n_held)
    let ro_$channel = step_v/step_i
  end
  let step_ok = (ro_ip gt 1e3) and (ro_in gt 1e3) and (ro_qp gt 1e3) and (ro_qn gt 1e3)
  let step_ok = step_ok and (ro_i gt 1e3) and (ro_q gt 1e3)
  let step_ok = step_ok and (abs(v_ip_step - v_ip_held - 0.01) lt 0.1m) and (abs(v_in_step - v_in_held + 0.01) lt 0.1m)
  let step_ok = step_ok and (abs(v_qp_step - v_qp_held - 0.01) lt 0.1m) and (abs(v_qn_step - v_qn_held + 0.01) lt 0.1m)
  if step_ok eq 0
    echo "$edge edge: the pin step gave no output resistance, $&ro_ip $&ro_in $&ro_qp $&ro_qn ohm"
  end
  let edge_alive = edge_alive and step_ok

  * RF AMPLITUDE AT THE PINS
  * Fourier component at the RF frequency over the 0 deg window
  let rf_diff = v(rf_p) - v(rf_n)
  let rf_cos = rf_diff*cos(2*pi*rf_freq*time)
  let rf_sin = rf_diff*sin(2*pi*rf_freq*time)
  meas tran rf_cos_integral integ rf_cos from=$&from_rf0 to=$&to_rf0
  meas tran rf_sin_integral integ rf_sin from=$&from_rf0 to=$&to_rf0
  let rf_peak_v = 2*sqrt(rf_cos_integral^2 + rf_sin_integral^2)/(to_rf0 - from_rf0)

  * SUPPLY POWER WITH RF QUIET
  * Power is one figure, the larger of the two edges.
  let supply_power = -v(vdd)*i(vsupply)
  meas tran power avg supply_power from=$&from_quiet to=$&to_quiet
  let power_mw = max(power_mw, 1e3*power)

  * MIXER OPERATING POINT WITH RF QUIET
  meas tran bb_ip_v avg v(bb_ip) from=$&from_quiet to=$&to_quiet
  meas tran bb_qp_v avg v(bb_qp) from=$&from_quiet to=$&to_quiet
  let drop_ip_v = supply - bb_ip_v
  let drop_qp_v = supply - bb_qp_v
  meas tran drain_ip_v avg v(xdut.xmix_i.xp) from=$&from_quiet to=$&to_quiet
  meas tran drain_qp_v avg v(xdut.xmix_q.xp) from=$&from_quiet to=$&to_quiet
  let gm_i1 = v(xdut.xmix_i.xp) - @n.xdut.xmix_i.xmgp.nsg13_lv_nmos[vdss]
  let gm_i2 = v(xdut.xmix_i.xn) - @n.xdut.xmix_i.xmgn.nsg13_lv_nmos[vdss]
  let gm_q1 = v(xdut.xmix_q.xp) - @n.xdut.xmix_q.xmgp.nsg13_lv_nmos[vdss]
  let gm_q2 = v(xdut.xmix_q.xn) - @n.xdut.xmix_q.xmgn.nsg13_lv_nmos[vdss]
  meas tran gm_margin_i1 min gm_i1 from=$&from_quiet to=$&to_quiet
  meas tran gm_margin_i2 min gm_i2 from=$&from_quiet to=$&to_quiet
  meas tran gm_margin_q1 min gm_q1 from=$&from_quiet to=$&to_quiet
  meas tran gm_margin_q2 min gm_q2 from=$&from_quiet to=$&to_quiet
  let gm_sat_margin_v = min(gm_sat_margin_v, min(min(gm_margin_i1, gm_margin_i2), min(gm_margin_q1, gm_margin_q2)))

  * ON-SWITCH SATURATION MARGIN AND GATE SWING
  let switch_i1 = v(bb_ip) - v(xdut.xmix_i.xp) - @n.xdut.xmix_i.xms1.nsg13_lv_nmos[vdss]
  let switch_i2 = v(bb_in) - v(xdut.xmix_i.xp) - @n.xdut.xmix_i.xms2.nsg13_lv_nmos[vdss]
  let switch_i3 = v(bb_ip) - v(xdut.xmix_i.xn) - @n.xdut.xmix_i.xms3.nsg13_lv_nmos[vdss]
  let switch_i4 = v(bb_in) - v(xdut.xmix_i.xn) - @n.xdut.xmix_i.xms4.nsg13_lv_nmos[vdss]
  let switch_q1 = v(bb_qp) - v(xdut.xmix_q.xp) - @n.xdut.xmix_q.xms1.nsg13_lv_nmos[vdss]
  let switch_q2 = v(bb_qn) - v(xdut.xmix_q.xp) - @n.xdut.xmix_q.xms2.nsg13_lv_nmos[vdss]
  let switch_q3 = v(bb_qp) - v(xdut.xmix_q.xn) - @n.xdut.xmix_q.xms3.nsg13_lv_nmos[vdss]
  let switch_q4 = v(bb_qn) - v(xdut.xmix_q.xn) - @n.xdut.xmix_q.xms4.nsg13_lv_nmos[vdss]
  foreach switch i1 i2 i3 i4 q1 q2 q3 q4
    meas tran switch_margin_$switch min switch_$switch from=$&from_quiet to=$&to_quiet
  end
  let switch_margin_i = min(min(switch_margin_i1, switch_margin_i2), min(switch_margin_i3, switch_margin_i4))
  let switch_margin_q = min(min(switch_margin_q1, switch_margin_q2), min(switch_margin_q3, switch_margin_q4))
  let switch_sat_margin_v = min(switch_sat_margin_v, min(switch_margin_i, switch_margin_q))
  let gate_i = v(xdut.xmix_i.sp) - v(xdut.xmix_i.sn)
  let gate_q = v(xdut.xmix_q.sp) - v(xdut.xmix_q.sn)
  meas tran gate_swing_i pp gate_i from=$&from_quiet to=$&to_quiet
  meas tran gate_swing_q pp gate_q from=$&from_quiet to=$&to_quiet
  let gate_swing_vppd = min(gate_swing_vppd, min(gate_swing_i, gate_swing_q))

  * FIGURES OF THIS EDGE
  print bias_ua bb_ip_v bb_qp_v drop_ip_v drop_qp_v drain_ip_v drain_qp_v
  if edge_alive and pole_ok
    let r_ip_$edge = r_ip
    let r_in_$edge = r_in
    let r_qp_$edge = r_qp
    let r_qn_$edge = r_qn
    let ro_ip_$edge = ro_ip
    let ro_in_$edge = ro_in
    let ro_qp_$edge = ro_qp
    let ro_qn_$edge = ro_qn
    let ro_i_$edge = ro_i
    let ro_q_$edge = ro_q
    let rf_peak_v_$edge = rf_peak_v
    let i_ip_quiet_$edge = i_ip_quiet
    let i_in_quiet_$edge = i_in_quiet
    let i_qp_quiet_$edge = i_qp_quiet
    let i_qn_quiet_$edge = i_qn_quiet
    let i_ip_rf0_$edge = i_ip_rf0
    let i_in_rf0_$edge = i_in_rf0
    let i_qp_rf0_$edge = i_qp_rf0
    let i_qn_rf0_$edge = i_qn_rf0
    let i_ip_rf90_$edge = i_ip_rf90
    let i_in_rf90_$edge = i_in_rf90
    let i_qp_rf90_$edge = i_qp_rf90
    let i_qn_rf90_$edge = i_qn_rf90
    print r_ip_$edge r_in_$edge r_qp_$edge r_qn_$edge rf_peak_v_$edge
    print ro_ip_$edge ro_in_$edge ro_qp_$edge ro_qn_$edge ro_i_$edge ro_q_$edge
    print i_ip_quiet_$edge i_in_quiet_$edge i_qp_quiet_$edge i_qn_quiet_$edge
    print i_ip_rf0_$edge i_in_rf0_$edge i_qp_rf0_$edge i_qn_rf0_$edge
    print i_ip_rf90_$edge i_in_rf90_$edge i_qp_rf90_$edge i_qn_rf90_$edge
  else
    echo "no gain figures at the $edge edge: alive $&edge_alive, pole_ok $&pole_ok"
  end
  destroy all
end

* FIGURES
print pole_i_khz pole_q_khz pole_ok power_mw
print gm_sat_margin_v switch_sat_margin_v gate_swing_vppd
.endc
.end
