gain: whole receiver at zero IF with the LO running, windows with RF quiet, at 0 deg and at 90 deg

.param vdd=1.2
.param enable_at=0 lo_run=1 lo_freq=3.68g rf_emf=2.83m rf_phase=0 clock_run=0
.include bench/harness.sp
.csparam supply={vdd}
.csparam lo_freq={lo_freq}
.csparam rf_emf={rf_emf}

* LOGIC HELD IN RESET
* The clock is held low, so the logic only holds its reset outputs: mid-scale codes, rnd, strobe and
* cal_done low. A constant table stands in for it, because the co-simulated logic runs once in a
* process and this deck needs an .ac besides the transient.
.model cal_core d_genlut(table_values="111111111111111111111111111111110000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000111111111111111111111111111111110000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000000")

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
let lo_period = 1/lo_freq
let rf_freq = lo_freq/2
let emf_half = rf_emf/2

* WINDOWS
* Every boundary falls on a whole RF period, so the 0 deg RF starts at a zero crossing. The LO path
* gets 13 ns from its parked start, which it needs at ss_cold, and the RF path gets 4 LO periods
* after each change.
let from_quiet = 48*lo_period
let to_quiet = 64*lo_period
let from_rf0 = 68*lo_period
let to_rf0 = 84*lo_period
let from_rf90 = 88*lo_period
let to_rf90 = 104*lo_period
let stop = to_rf90 + 10e-12

* BASEBAND POLE
* The results are declared before the .ac, so that they outlive its plot.
let pole_i_khz = 0
let pole_q_khz = 0
let pole_ok = 0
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
save @n.xdut.xdac_i.xsteer1_p.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer0_p.nsg13_lv_nmos[ids]
save @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xsteer5_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer4_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer3_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer2_n.nsg13_lv_nmos[ids]
save @n.xdut.xdac_i.xsteer1_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer0_n.nsg13_lv_nmos[ids] @n.xdut.xdac_i.xsteer_rnd_n.nsg13_lv_nmos[ids]
save @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer5_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer4_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer3_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer2_p.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer1_p.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer0_p.nsg13_lv_nmos[ids]
save @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer5_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer4_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer3_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer2_n.nsg13_lv_nmos[ids]
save @n.xdut.xdac_q.xsteer1_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer0_n.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer_rnd_n.nsg13_lv_nmos[ids]

* ONE TRANSIENT, RF CHANGED BETWEEN WINDOWS
* The three windows share one transient, so the LO path starts up once.
alter @vrf_p[sin] = [ 0 0 $&rf_freq 0 0 0 ]
alter @vrf_n[sin] = [ 0 0 $&rf_freq 0 0 0 ]
stop when time > $&to_quiet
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

* LOAD-NODE CURRENTS
let i_ip = @n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids]
let i_ip = i_ip + @n.xdut.xdac_i.xsteer5_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer4_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer3_p.nsg13_lv_nmos[ids]
let i_ip = i_ip + @n.xdut.xdac_i.xsteer2_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer1_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer0_p.nsg13_lv_nmos[ids]
let i_in = @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids]
let i_in = i_in + @n.xdut.xdac_i.xsteer5_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer4_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer3_n.nsg13_lv_nmos[ids]
let i_in = i_in + @n.xdut.xdac_i.xsteer2_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer1_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_i.xsteer0_n.nsg13_lv_nmos[ids]
let i_in = i_in + @n.xdut.xdac_i.xsteer_rnd_n.nsg13_lv_nmos[ids]
let i_qp = @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids]
let i_qp = i_qp + @n.xdut.xdac_q.xsteer5_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer4_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer3_p.nsg13_lv_nmos[ids]
let i_qp = i_qp + @n.xdut.xdac_q.xsteer2_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer1_p.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer0_p.nsg13_lv_nmos[ids]
let i_qn = @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids]
let i_qn = i_qn + @n.xdut.xdac_q.xsteer5_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer4_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer3_n.nsg13_lv_nmos[ids]
let i_qn = i_qn + @n.xdut.xdac_q.xsteer2_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer1_n.nsg13_lv_nmos[ids] + @n.xdut.xdac_q.xsteer0_n.nsg13_lv_nmos[ids]
let i_qn = i_qn + @n.xdut.xdac_q.xsteer_rnd_n.nsg13_lv_nmos[ids]

* ALIVE
* A failed meas keeps the value that its name held, so every crossing starts at zero.
let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids][0]
let bias_ok = v(xdut.bias_ok)[0] gt half
let mixer_i = i_ip + i_in
let mixer_q = i_qp + i_qn
let drive_i = v(xdut.loi_p) - v(xdut.loi_n)
let drive_q = v(xdut.loq_p) - v(xdut.loq_n)
let alive = (bias_ua gt 5) and bias_ok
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
  let mixer_ok = (mixer_i_avg gt 60u) and (mixer_i_avg lt 200u) and (mixer_q_avg gt 60u) and (mixer_q_avg lt 200u)
  if (toggle_i and toggle_q and mixer_ok) eq 0
    echo "$tag window not alive: divider toggling $&toggle_i $&toggle_q, mixer currents $&mixer_i_avg $&mixer_q_avg"
  end
  let alive = alive and toggle_i and toggle_q and mixer_ok
end

* LOAD RESISTANCES FROM THE OPERATING POINT
let r_ip = (supply - v(bb_ip)[0])/i_ip[0]
let r_in = (supply - v(bb_in)[0])/i_in[0]
let r_qp = (supply - v(bb_qp)[0])/i_qp[0]
let r_qn = (supply - v(bb_qn)[0])/i_qn[0]

* RF AMPLITUDE AT THE PINS
* Fourier component at the RF frequency over the 0 deg window
let rf_diff = v(rf_p) - v(rf_n)
let rf_cos = rf_diff*cos(2*pi*rf_freq*time)
let rf_sin = rf_diff*sin(2*pi*rf_freq*time)
meas tran rf_cos_integral integ rf_cos from=$&from_rf0 to=$&to_rf0
meas tran rf_sin_integral integ rf_sin from=$&from_rf0 to=$&to_rf0
let rf_peak_v = 2*sqrt(rf_cos_integral^2 + rf_sin_integral^2)/(to_rf0 - from_rf0)

* SUPPLY POWER WITH RF QUIET
let supply_power = -v(vdd)*i(vsupply)
meas tran power avg supply_power from=$&from_quiet to=$&to_quiet
let power_mw = 1e3*power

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
foreach switch i1 i2 i3 i4 q1 q2 q3 q4
  meas tran switch_margin_$switch min switch_$switch from=$&from_quiet to=$&to_quiet
end
let switch_margin_i = min(min(switch_margin_i1, switch_margin_i2), min(switch_margin_i3, switch_margin_i4))
let switch_margin_q = min(min(switch_margin_q1, switch_margin_q2), min(switch_margin_q3, switch_margin_q4))
let switch_sat_margin_v = min(switch_margin_i, switch_margin_q)
let gate_i = v(xdut.xmix_i.sp) - v(xdut.xmix_i.sn)
let gate_q = v(xdut.xmix_q.sp) - v(xdut.xmix_q.sn)
meas tran gate_swing_i pp gate_i from=$&from_quiet to=$&to_quiet
meas tran gate_swing_q pp gate_q from=$&from_quiet to=$&to_quiet
let gate_swing_vppd = min(gate_swing_i, gate_swing_q)

* FIGURES
print pole_i_khz pole_q_khz pole_ok
print bias_ua power_mw bb_ip_v bb_qp_v drop_ip_v drop_qp_v drain_ip_v drain_qp_v
print gm_sat_margin_v switch_sat_margin_v gate_swing_vppd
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
