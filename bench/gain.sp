gain: whole receiver at zero IF with the LO running, windows with RF quiet, at 0 deg and at 90 deg

.param vdd=1.2
.param enable_at=1n lo_run=1 lo_freq=3.68g rf_emf=2.83m rf_phase=0 clock_run=0
.model cal_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic.vvp"]
.include bench/harness.sp
.csparam supply={vdd}
.csparam lo_freq={lo_freq}
.csparam rf_emf={rf_emf}

* DIVIDER STATE AT THE OPERATING POINT
* The LO source starts with p low, so the slave is transparent and follows the master.
.nodeset v(xdut.div_ip)={vdd} v(xdut.div_in)={vdd-0.5} v(xdut.div_qp)={vdd} v(xdut.div_qn)={vdd-0.5}

* SWITCH STEERING FOR THE POLE
* With the LO parked the AC-coupled gates sit balanced. For the .ac only, each gate is pulled 0.23 V
* off its own bias level through 1 kohm. The resistors are raised to 1 Tohm for the transients.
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
let lo_period = 1/lo_freq
let rf_freq = lo_freq/2
let emf_half = rf_emf/2
let settle = 6e-9
let window_from = settle
let window_to = settle + 16*lo_period
let stop = window_to + 10e-12

* RESULTS KEPT ACROSS THE RUNS
let pole_i_khz = 0
let pole_q_khz = 0
let pole_ok = 0
let alive = 1
let r_ip = 0
let r_in = 0
let r_qp = 0
let r_qn = 0
let rf_peak_v = 0
let i_ip_quiet = 0
let i_in_quiet = 0
let i_qp_quiet = 0
let i_qn_quiet = 0
let i_ip_rf0 = 0
let i_in_rf0 = 0
let i_qp_rf0 = 0
let i_qn_rf0 = 0
let i_ip_rf90 = 0
let i_in_rf90 = 0
let i_qp_rf90 = 0
let i_qn_rf90 = 0

* ENABLE HIGH AT EVERY OPERATING POINT
alter venable_src dc = $&supply
alter @venable_src[pwl] = [ 0 $&supply 1 $&supply ]

* BASEBAND POLE
ac dec 20 10k 10meg
let z_i = mag(v(bb_ip) - v(bb_in))
let z_q = mag(v(bb_qp) - v(bb_qn))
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
print pole_i_khz pole_q_khz pole_ok
alter rsteer_ip = 1e12
alter rsteer_in = 1e12
alter rsteer_qp = 1e12
alter rsteer_qn = 1e12

* SAVED VECTORS
save v(vdd) i(vsupply) v(rf_p) v(rf_n) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.bias_ok)
save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
save v(xdut.xmix_i.sp) v(xdut.xmix_i.sn) v(xdut.xmix_q.sp) v(xdut.xmix_q.sn)
save v(xdut.xmix_i.xp) v(xdut.xmix_i.xn) v(xdut.xmix_q.xp) v(xdut.xmix_q.xn)
save @n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids]
save @n.xdut.xmix_i.xmgp.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xmgn.nsg13_lv_nmos[vdss]
save @n.xdut.xmix_q.xmgp.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xmgn.nsg13_lv_nmos[vdss]
save @n.xdut.xmix_i.xms1.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xms2.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xms3.nsg13_lv_nmos[vdss] @n.xdut.xmix_i.xms4.nsg13_lv_nmos[vdss]
save @n.xdut.xmix_q.xms1.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xms2.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xms3.nsg13_lv_nmos[vdss] @n.xdut.xmix_q.xms4.nsg13_lv_nmos[vdss]
save @n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xsteer5_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer4_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer3_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer2_p.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xsteer1_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer0_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer_rnd_p.nsg13_lv_nmos[ids]
save @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xsteer5_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer4_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer3_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer2_n.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xsteer1_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer0_n.nsg13_lv_nmos[ids]
save @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer5_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer4_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer3_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer2_p.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer1_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer0_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer_rnd_p.nsg13_lv_nmos[ids]
save @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer5_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer4_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer3_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer2_n.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer1_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer0_n.nsg13_lv_nmos[ids]

* THREE WINDOWS
* Each window is its own transient from the same operating point, so the LO start-up transient is
* the same in all three and drops out of the RF-minus-quiet difference.
foreach window 1 2 3
  if $window = 1
    alter @vrf_p[sin] = [ 0 0 $&rf_freq 0 0 0 ]
    alter @vrf_n[sin] = [ 0 0 $&rf_freq 0 0 0 ]
  end
  if $window = 2
    alter @vrf_p[sin] = [ 0 $&emf_half $&rf_freq 0 0 0 ]
    alter @vrf_n[sin] = [ 0 -$&emf_half $&rf_freq 0 0 0 ]
  end
  if $window = 3
    alter @vrf_p[sin] = [ 0 $&emf_half $&rf_freq 0 0 90 ]
    alter @vrf_n[sin] = [ 0 -$&emf_half $&rf_freq 0 0 90 ]
  end
  tran 1p $&stop 0 4p

  * LOAD-NODE CURRENTS
  let i_ip = @n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids]
  let i_ip = i_ip + @n.xdut.xdac_i.xsteer5_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer4_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer3_p.nsg13_lv_nmos[ids]
  let i_ip = i_ip + @n.xdut.xdac_i.xsteer2_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer1_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer0_p.nsg13_lv_nmos[ids]
  let i_ip = i_ip + @n.xdut.xdac_i.xsteer_rnd_p.nsg13_lv_nmos[ids]
  let i_in = @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids]
  let i_in = i_in + @n.xdut.xdac_i.xsteer5_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer4_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer3_n.nsg13_lv_nmos[ids]
  let i_in = i_in + @n.xdut.xdac_i.xsteer2_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer1_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer0_n.nsg13_lv_nmos[ids]
  let i_qp = @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids]
  let i_qp = i_qp + @n.xdut.xdac_q.xsteer5_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer4_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer3_p.nsg13_lv_nmos[ids]
  let i_qp = i_qp + @n.xdut.xdac_q.xsteer2_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer1_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer0_p.nsg13_lv_nmos[ids]
  let i_qp = i_qp + @n.xdut.xdac_q.xsteer_rnd_p.nsg13_lv_nmos[ids]
  let i_qn = @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids]
  let i_qn = i_qn + @n.xdut.xdac_q.xsteer5_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer4_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer3_n.nsg13_lv_nmos[ids]
  let i_qn = i_qn + @n.xdut.xdac_q.xsteer2_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer1_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer0_n.nsg13_lv_nmos[ids]
  meas tran i_ip_avg avg i_ip from=$&window_from to=$&window_to
  meas tran i_in_avg avg i_in from=$&window_from to=$&window_to
  meas tran i_qp_avg avg i_qp from=$&window_from to=$&window_to
  meas tran i_qn_avg avg i_qn from=$&window_from to=$&window_to

  * ALIVE
  * Every crossing starts at zero, because a failed meas keeps the value that its name held.
  let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids][0]
  let bias_ok = v(xdut.bias_ok)[0] gt half
  let mixer_i = i_ip_avg + i_in_avg
  let mixer_q = i_qp_avg + i_qn_avg
  let drive_i = v(xdut.loi_p) - v(xdut.loi_n)
  let drive_q = v(xdut.loq_p) - v(xdut.loq_n)
  let cross_i_first = 0
  let cross_i_last = 0
  let cross_q_first = 0
  let cross_q_last = 0
  meas tran cross_i_first when drive_i=0 cross=1 from=$&window_from
  meas tran cross_i_last when drive_i=0 cross=16 from=$&window_from
  meas tran cross_q_first when drive_q=0 cross=1 from=$&window_from
  meas tran cross_q_last when drive_q=0 cross=16 from=$&window_from
  let toggle_i = abs((cross_i_last - cross_i_first)/(15*lo_period) - 1) lt 0.05
  let toggle_q = abs((cross_q_last - cross_q_first)/(15*lo_period) - 1) lt 0.05
  let alive_window = (bias_ua gt 5) and bias_ok and toggle_i and toggle_q
  let alive_window = alive_window and (mixer_i gt 60u) and (mixer_i lt 200u) and (mixer_q gt 60u) and (mixer_q lt 200u)
  if alive_window eq 0
    echo "window $window not alive: bias $&bias_ua uA, bias_ok $&bias_ok, divider toggling $&toggle_i $&toggle_q, mixer currents $&mixer_i $&mixer_q"
  end
  let alive = alive and alive_window

  * RF QUIET
  if $window = 1
    let i_ip_quiet = i_ip_avg
    let i_in_quiet = i_in_avg
    let i_qp_quiet = i_qp_avg
    let i_qn_quiet = i_qn_avg
    let r_ip = (supply - v(bb_ip)[0])/i_ip[0]
    let r_in = (supply - v(bb_in)[0])/i_in[0]
    let r_qp = (supply - v(bb_qp)[0])/i_qp[0]
    let r_qn = (supply - v(bb_qn)[0])/i_qn[0]

    * SUPPLY POWER
    let p_supply = -v(vdd)*i(vsupply)
    meas tran power avg p_supply from=$&window_from to=$&window_to
    let power_mw = 1e3*power

    * MIXER OPERATING POINT
    meas tran bb_ip_v avg v(bb_ip) from=$&window_from to=$&window_to
    meas tran bb_qp_v avg v(bb_qp) from=$&window_from to=$&window_to
    let drop_ip_v = supply - bb_ip_v
    let drop_qp_v = supply - bb_qp_v
    meas tran drain_ip_v avg v(xdut.xmix_i.xp) from=$&window_from to=$&window_to
    meas tran drain_qp_v avg v(xdut.xmix_q.xp) from=$&window_from to=$&window_to
    let gm_i1 = v(xdut.xmix_i.xp) - @n.xdut.xmix_i.xmgp.nsg13_lv_nmos[vdss]
    let gm_i2 = v(xdut.xmix_i.xn) - @n.xdut.xmix_i.xmgn.nsg13_lv_nmos[vdss]
    let gm_q1 = v(xdut.xmix_q.xp) - @n.xdut.xmix_q.xmgp.nsg13_lv_nmos[vdss]
    let gm_q2 = v(xdut.xmix_q.xn) - @n.xdut.xmix_q.xmgn.nsg13_lv_nmos[vdss]
    meas tran gm_margin_i1 min gm_i1 from=$&window_from to=$&window_to
    meas tran gm_margin_i2 min gm_i2 from=$&window_from to=$&window_to
    meas tran gm_margin_q1 min gm_q1 from=$&window_from to=$&window_to
    meas tran gm_margin_q2 min gm_q2 from=$&window_from to=$&window_to
    let gm_sat_margin_v = min(min(gm_margin_i1, gm_margin_i2), min(gm_margin_q1, gm_margin_q2))

    * ON-SWITCH SATURATION MARGIN AND GATE SWING
    let switch_i1 = v(bb_ip) - v(xdut.xmix_i.xp) - @n.xdut.xmix_i.xms1.nsg13_lv_nmos[vdss]
    let switch_i2 = v(bb_in) - v(xdut.xmix_i.xp) - @n.xdut.xmix_i.xms2.nsg13_lv_nmos[vdss]
    let switch_i3 = v(bb_ip) - v(xdut.xmix_i.xn) - @n.xdut.xmix_i.xms3.nsg13_lv_nmos[vdss]
    let switch_i4 = v(bb_in) - v(xdut.xmix_i.xn) - @n.xdut.xmix_i.xms4.nsg13_lv_nmos[vdss]
    let switch_q1 = v(bb_qp) - v(xdut.xmix_q.xp) - @n.xdut.xmix_q.xms1.nsg13_lv_nmos[vdss]
    let switch_q2 = v(bb_qn) - v(xdut.xmix_q.xp) - @n.xdut.xmix_q.xms2.nsg13_lv_nmos[vdss]
    let switch_q3 = v(bb_qp) - v(xdut.xmix_q.xn) - @n.xdut.xmix_q.xms3.nsg13_lv_nmos[vdss]
    let switch_q4 = v(bb_qn) - v(xdut.xmix_q.xn) - @n.xdut.xmix_q.xms4.nsg13_lv_nmos[vdss]
    meas tran switch_margin_i1 min switch_i1 from=$&window_from to=$&window_to
    meas tran switch_margin_i2 min switch_i2 from=$&window_from to=$&window_to
    meas tran switch_margin_i3 min switch_i3 from=$&window_from to=$&window_to
    meas tran switch_margin_i4 min switch_i4 from=$&window_from to=$&window_to
    meas tran switch_margin_q1 min switch_q1 from=$&window_from to=$&window_to
    meas tran switch_margin_q2 min switch_q2 from=$&window_from to=$&window_to
    meas tran switch_margin_q3 min switch_q3 from=$&window_from to=$&window_to
    meas tran switch_margin_q4 min switch_q4 from=$&window_from to=$&window_to
    let switch_sat_margin_v = min(min(min(switch_margin_i1, switch_margin_i2), min(switch_margin_i3, switch_margin_i4)), min(min(switch_margin_q1, switch_margin_q2), min(switch_margin_q3, switch_margin_q4)))
    let gate_i = v(xdut.xmix_i.sp) - v(xdut.xmix_i.sn)
    let gate_q = v(xdut.xmix_q.sp) - v(xdut.xmix_q.sn)
    meas tran gate_swing_i pp gate_i from=$&window_from to=$&window_to
    meas tran gate_swing_q pp gate_q from=$&window_from to=$&window_to
    let gate_swing_vppd = min(gate_swing_i, gate_swing_q)
    print bias_ua power_mw bb_ip_v bb_qp_v drop_ip_v drop_qp_v drain_ip_v drain_qp_v
    print gm_sat_margin_v switch_sat_margin_v gate_swing_vppd
  end

  * RF AT 0 DEG
  * The pin amplitude is the Fourier component at the RF frequency over the same window.
  if $window = 2
    let i_ip_rf0 = i_ip_avg
    let i_in_rf0 = i_in_avg
    let i_qp_rf0 = i_qp_avg
    let i_qn_rf0 = i_qn_avg
    let rf_diff = v(rf_p) - v(rf_n)
    let rf_cos = rf_diff*cos(2*pi*rf_freq*time)
    let rf_sin = rf_diff*sin(2*pi*rf_freq*time)
    meas tran rf_cos_integral integ rf_cos from=$&window_from to=$&window_to
    meas tran rf_sin_integral integ rf_sin from=$&window_from to=$&window_to
    let rf_peak_v = 2*sqrt(rf_cos_integral^2 + rf_sin_integral^2)/(window_to - window_from)
  end

  * RF AT 90 DEG
  if $window = 3
    let i_ip_rf90 = i_ip_avg
    let i_in_rf90 = i_in_avg
    let i_qp_rf90 = i_qp_avg
    let i_qn_rf90 = i_qn_avg
  end
end

* FIGURES
if alive and pole_ok
  print r_ip r_in r_qp r_qn rf_peak_v
  print i_ip_quiet i_in_quiet i_qp_quiet i_qn_quiet
  print i_ip_rf0 i_in_rf0 i_qp_rf0 i_qn_rf0
  print i_ip_rf90 i_in_rf90 i_qp_rf90 i_qn_rf90
else
  echo "no gain figures: alive $&alive, pole_ok $&pole_ok"
end
.endc
.end
