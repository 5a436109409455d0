* The calibration and trim commands include this after the corner's header and netlist, and compile
* bench/parameter_driver.sv into the run folder first.

* TOLERANCE
* Looser than the project's 1e-4 for these runs only: at tt it moved the node currents by 0.08 %
* and the offsets by 0.07 mV, and took 28 % fewer steps.
.option reltol=3e-4

.param enable_at=0 lo_run=1 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.model cal_core d_cosim simulation="ivlng" sim_args=["./parameter_driver.vvp"]
.include bench/harness.sp

* DIVIDER START STATE
.nodeset v(xdut.div_ip)={vdd} v(xdut.div_in)={vdd-0.4} v(xdut.div_qp)={vdd} v(xdut.div_qn)={vdd-0.4}

* SCHEDULE
* One transient: the LO runs for the window, 4 periods of the divided LO from 5 ns, and then parks p
* low. The driver sets every bit high (12 to 24 ns), every bit low (24 to 36 ns), then mid-scale, and
* strobes the comparators every 60 ns from 40 ns, each strobe 24 ns high.
.param carrier={lo_freq/2} window_periods=4 window_from=5n window_to={window_from + window_periods/carrier}
.param lo_stop_pulses={floor(window_to*lo_freq) + 1}
.param strobe_first=40n strobe_period=60n strobes=6 first_step_mv=3
.csparam supply={vdd}
.csparam carrier={carrier}
.csparam window_from={window_from}
.csparam window_to={window_to}
.csparam lo_stop_pulses={lo_stop_pulses}
.csparam strobe_first={strobe_first}
.csparam strobe_period={strobe_period}
.csparam strobes={strobes}
.csparam first_step_mv={first_step_mv}

* RF PROBE
* A tone at 5/4 of the carrier, as a Norton source on each 50 ohm, beats once over the window.
* Its share of every average is zero, and its beat in the baseband currents gives the conversion.
.param probe_emf=2.83m probe_freq={carrier*(window_periods + 1)/window_periods}
.csparam probe_freq={probe_freq}
.csparam probe_emf={probe_emf}
bprobe_p 0 rf_p i={probe_emf/2/50}*sin(2*pi*{probe_freq}*time)*0.5*(1 - tanh((time - {window_to})/50p))
bprobe_n 0 rf_n i={-probe_emf/2/50}*sin(2*pi*{probe_freq}*time)*0.5*(1 - tanh((time - {window_to})/50p))

* PIN CLAMPS
* From the operating point on, so the node currents are read with no differential voltage, as after
* trim. The co-simulated driver sets no codes at the operating point (000000), which left 50 mV across
* free pins that the pole kept through the window.
* PIN STEP
* Through the window the clamps alternate between +30 and -30 mV of differential voltage, one period
* of the divided LO each, so the window's mean is still taken at zero. The difference between the
* halves gives each channel's output resistance. The probe's beat, one cycle over the window, drops
* out of that difference. This soon after the LO starts the currents still drift, which leaves about
* 0.05 uA in the difference, so the step is as large as the DAC's own range (60 mV, about 0.75 uA of
* response) rather than the gain bench's 20 mV. The pins lag the clamps by about 66 ps, so the halves
* differ by about 46 mV, and the measured difference is taken.
.param half_period={1/carrier}
vpin_step pin_step 0 pwl(0 0 {window_from - 20p} 0 {window_from} 30
+ {window_from + half_period - 20p} 30 {window_from + half_period} -30
+ {window_from + 2*half_period - 20p} -30 {window_from + 2*half_period} 30
+ {window_from + 3*half_period - 20p} 30 {window_from + 3*half_period} -30
+ {window_to} -30 {window_to + 20p} 0)
.include bench/pin_clamps.sp

* COMPARATOR BISECTION
* trial holds the differential input in mV. In the reset half after strobe k a current pulse moves it
* by first_step_mv/2^k against the decision. The pulse's area is 30 ns, which scales its height.
vwindow window 0 pulse(0 1 {strobe_first + 27n} 1n 1n 29n {strobe_period})
bstep step 0 v={first_step_mv}*pow(0.5, floor((time - {strobe_first})/{strobe_period}))
ctrial_i trial_i 0 1
ctrial_q trial_q 0 1
rtrial_i trial_i 0 1e12
rtrial_q trial_q 0 1e12
bupdate_i 0 trial_i i=(time > {strobe_first} ? 1 : 0)*v(window)*v(step)/30n*tanh(20*(v(xdut.cmp_in) - v(xdut.cmp_ip)))
bupdate_q 0 trial_q i=(time > {strobe_first} ? 1 : 0)*v(window)*v(step)/30n*tanh(20*(v(xdut.cmp_qn) - v(xdut.cmp_qp)))

.control
set num_threads=1
save v(vdd) i(vsupply) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) v(xdut.lna_p) v(xdut.lna_n)
save v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n) v(xdut.cmp_ip) v(xdut.cmp_in) v(xdut.cmp_qp) v(xdut.cmp_qn)
save v(trial_i) v(trial_q) v(cm_i) v(cm_q) v(code_i5) v(code_i0) v(code_q5) v(code_q0) v(pin_step)
save @n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids] @n.xdut.xmix_i.xms1.nsg13_lv_nmos[vth]
save @n.xdut.xdac_i.xsteer_rnd_dump.nsg13_lv_nmos[ids] @n.xdut.xdac_q.xsteer_rnd_dump.nsg13_lv_nmos[ids]
save $load_vectors

* LO STOPS AFTER THE WINDOW

let lo_period = 0.5/carrier
let lo_width = lo_period/2 - 50p
let lo_top = supply - 0.1
let lo_bottom = supply - 0.5
alter @vlo_p[pulse] = [ $&lo_bottom $&lo_top 0 50p 50p $&lo_width $&lo_period $&lo_stop_pulses ]
alter @vlo_n[pulse] = [ $&lo_top $&lo_bottom 0 50p 50p $&lo_width $&lo_period $&lo_stop_pulses ]
let stop = strobe_first + strobes*strobe_period
* A longer largest step let ngspice reject points that the co-simulated driver had already passed
* (time reversal in the Icarus shim).
tran 1p $&stop 0 1n

echo "supply_v = $&supply"
echo "probe_emf_v = $&probe_emf"

* LOAD MIM
let plates_i = 0
let plates_q = 0
foreach plate xcp1 xcp2 xcp3 xcp4
  let plates_i = plates_i + @c.xdut.xmix_i.$plate[].c1[capacitance]
  let plates_q = plates_q + @c.xdut.xmix_q.$plate[].c1[capacitance]
end
print plates_i plates_q

* SWITCH THRESHOLD
* Every run on this netlist and seed must print the same value, or its mismatch is not the same.
let switch_vth_mv = 1e3*@n.xdut.xmix_i.xms1.nsg13_lv_nmos[vth][0]
print switch_vth_mv

* LOAD RESISTANCES AT THE OPERATING POINT
* A load carries its node's current less what the clamp supplies.
let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn
let r_ip = (supply - v(bb_ip)[0])/(i_ip[0] - (v(cm_i)[0] - v(bb_ip)[0]))
let r_in = (supply - v(bb_in)[0])/(i_in[0] - (v(cm_i)[0] - v(bb_in)[0]))
let r_qp = (supply - v(bb_qp)[0])/(i_qp[0] - (v(cm_q)[0] - v(bb_qp)[0]))
let r_qn = (supply - v(bb_qn)[0])/(i_qn[0] - (v(cm_q)[0] - v(bb_qn)[0]))
print r_ip r_in r_qp r_qn

* MIXER CURRENTS OVER THE WINDOW
let mix_ip = @n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids]
let mix_in = @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids]
let mix_qp = @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids]
let mix_qn = @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids]
meas tran mix_ip_avg avg mix_ip from=$&window_from to=$&window_to
meas tran mix_in_avg avg mix_in from=$&window_from to=$&window_to
meas tran mix_qp_avg avg mix_qp from=$&window_from to=$&window_to
meas tran mix_qn_avg avg mix_qn from=$&window_from to=$&window_to
meas tran load_ip_avg avg i_ip from=$&window_from to=$&window_to
meas tran load_in_avg avg i_in from=$&window_from to=$&window_to
meas tran load_qp_avg avg i_qp from=$&window_from to=$&window_to
meas tran load_qn_avg avg i_qn from=$&window_from to=$&window_to
print mix_ip_avg mix_in_avg mix_qp_avg mix_qn_avg load_ip_avg load_in_avg load_qp_avg load_qn_avg

* NODE OUTPUT RESISTANCE FROM THE PIN STEP
* v_ip and the others are the pin voltages at which the window's currents were read. Each channel takes
* its differential output resistance, the harmonic mean of its two sides', for both sides.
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
print step_v_i step_v_q
print v_ip v_in v_qp v_qn ro_ip ro_in ro_qp ro_qn

* PHASORS OVER THE WINDOW
* Sine-referenced: re is 2/T times the integral against sin, im against cos. The baseband beat of
* n minus p gives the conversion g times the probe phasor as cos_part - j sin_part.
let window = window_to - window_from
let mixer_in = v(xdut.lna_p) - v(xdut.lna_n)
let rf_pins = v(rf_p) - v(rf_n)
let beat_i = mix_in - mix_ip
let beat_q = mix_qn - mix_qp
let w_carrier = 2*pi*carrier
let w_probe = 2*pi*probe_freq
let w_beat = w_probe - w_carrier
let leak_sin = mixer_in*sin(w_carrier*time)
let leak_cos = mixer_in*cos(w_carrier*time)
let probe_sin = mixer_in*sin(w_probe*time)
let probe_cos = mixer_in*cos(w_probe*time)
let pins_sin = rf_pins*sin(w_probe*time)
let pins_cos = rf_pins*cos(w_probe*time)
let beat_i_cos = beat_i*cos(w_beat*time)
let beat_i_sin = beat_i*sin(w_beat*time)
let beat_q_cos = beat_q*cos(w_beat*time)
let beat_q_sin = beat_q*sin(w_beat*time)
foreach part leak_sin leak_cos probe_sin probe_cos pins_sin pins_cos beat_i_cos beat_i_sin beat_q_cos beat_q_sin
  meas tran integral_$part integ $part from=$&window_from to=$&window_to
end
let leak_re = 2*integral_leak_sin/window
let leak_im = 2*integral_leak_cos/window
let probe_re = 2*integral_probe_sin/window
let probe_im = 2*integral_probe_cos/window
let pins_re = 2*integral_pins_sin/window
let pins_im = 2*integral_pins_cos/window
let beat_i_cos_part = 2*integral_beat_i_cos/window
let beat_i_sin_part = 2*integral_beat_i_sin/window
let beat_q_cos_part = 2*integral_beat_q_cos/window
let beat_q_sin_part = 2*integral_beat_q_sin/window
print leak_re leak_im probe_re probe_im pins_re pins_im
print beat_i_cos_part beat_i_sin_part beat_q_cos_part beat_q_sin_part

* DAC BITS
* Each bit's two switches, with every bit high (and the rounding unit on) and with every bit low
let high_from = 18n
let high_to = 24n
let low_from = 30n
let low_to = 36n
foreach channel i q
  foreach bit 5 4 3 2 1 0
    let steer_p = @n.xdut.xdac_$channel[].xsteer$bit[]_p.nsg13_lv_nmos[ids]
    let steer_n = @n.xdut.xdac_$channel[].xsteer$bit[]_n.nsg13_lv_nmos[ids]
    meas tran dac_$channel$bit[]_p1 avg steer_p from=$&high_from to=$&high_to
    meas tran dac_$channel$bit[]_n1 avg steer_n from=$&high_from to=$&high_to
    meas tran dac_$channel$bit[]_p0 avg steer_p from=$&low_from to=$&low_to
    meas tran dac_$channel$bit[]_n0 avg steer_n from=$&low_from to=$&low_to
    print dac_$channel$bit[]_p1 dac_$channel$bit[]_n1 dac_$channel$bit[]_p0 dac_$channel$bit[]_n0
  end
  let rounding = @n.xdut.xdac_$channel[].xsteer_rnd_n.nsg13_lv_nmos[ids]
  let dump = @n.xdut.xdac_$channel[].xsteer_rnd_dump.nsg13_lv_nmos[ids]
  meas tran rnd_$channel avg rounding from=$&high_from to=$&high_to
  meas tran rnd_$channel[]_idle avg rounding from=$&low_from to=$&low_to
  meas tran rnd_$channel[]_dump avg dump from=$&low_from to=$&low_to
  print rnd_$channel rnd_$channel[]_idle rnd_$channel[]_dump
end

* COMPARATOR OFFSETS
* offset is bb_p - bb_n in mV at which the comparator's p output starts to win
let last = length(v(trial_i)) - 1
let cmp_i_offset_mv = v(trial_i)[last]
let cmp_q_offset_mv = v(trial_q)[last]
let resolution_mv = first_step_mv*0.5^(strobes - 1)
let held_i = v(xdut.cmp_ip) - v(xdut.cmp_in)
let held_q = v(xdut.cmp_qp) - v(xdut.cmp_qn)
let weakest = supply
let index = 0
while index lt strobes
  let held_at = strobe_first + index*strobe_period + 26n
  meas tran held_i_now find held_i at=$&held_at
  meas tran held_q_now find held_q at=$&held_at
  let weakest = min(weakest, min(abs(held_i_now), abs(held_q_now)))
  let index = index + 1
end
print cmp_i_offset_mv cmp_q_offset_mv resolution_mv weakest

* ALIVE
let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids][0]
let lo_i = v(xdut.loi_p) - v(xdut.loi_n)
let lo_q = v(xdut.loq_p) - v(xdut.loq_n)
meas tran lo_swing_i pp lo_i from=$&window_from to=$&window_to
meas tran lo_swing_q pp lo_q from=$&window_from to=$&window_to
meas tran code_high min v(code_i5) from=$&high_from to=$&high_to
meas tran code_low max v(code_q0) from=$&low_from to=$&low_to
let mixer_i = mix_ip_avg + mix_in_avg
let mixer_q = mix_qp_avg + mix_qn_avg
let alive = (bias_ua gt 5) and (lo_swing_i gt 0.3) and (lo_swing_q gt 0.3)
* The window's mixer currents are the switches' alone, 57 uA a channel at ss_cold on one seed.
let alive = alive and (mixer_i gt 30u) and (mixer_i lt 200u) and (mixer_q gt 30u) and (mixer_q lt 200u)
let alive = alive and (code_high gt 0.9*supply) and (code_low lt 0.1*supply) and step_ok
let decided = weakest gt 0.8*supply
let inside = (abs(cmp_i_offset_mv) lt 2*first_step_mv - 2*resolution_mv) and (abs(cmp_q_offset_mv) lt 2*first_step_mv - 2*resolution_mv)
print bias_ua lo_swing_i lo_swing_q mixer_i mixer_q code_high code_low
if alive and decided and inside
  echo "parameters_alive = 1"
else
  echo "parameter run not alive: bias $&bias_ua uA, LO $&lo_swing_i $&lo_swing_q V, mixers $&mixer_i $&mixer_q A, codes $&code_high $&code_low V, weakest decision $&weakest V, offsets $&cmp_i_offset_mv $&cmp_q_offset_mv mV, output resistances $&ro_ip $&ro_in $&ro_qp $&ro_qn ohm"
end
.endc
