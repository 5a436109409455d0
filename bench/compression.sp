* The linearity command includes this after the corner's header and netlist.

* TOLERANCE
* Looser than the project's 1e-4 for these runs only: at tt it moved the node currents by 0.08 %
* and the offsets by 0.07 mV, and took 28 % fewer steps.
.option reltol=3e-4

.param enable_at=0 lo_run=1 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.include bench/harness.sp
.include bench/logic_reset.sp

* DIVIDER START STATE
.nodeset v(xdut.div_ip)={vdd} v(xdut.div_in)={vdd-0.4} v(xdut.div_qp)={vdd} v(xdut.div_qn)={vdd-0.4}

* RF PROBE AT THREE LEVELS
* A tone at 5/4 of the carrier beats once in every window of 4 divided periods. The windows follow
* 5 ns of LO start-up with one period between them for the new level, at -50, -20 and -14 dBm
* available from the 100 ohm source. The RF path first expands by up to 3.5 dB near -24 dBm, and
* the two large levels bracket its fall back through 1 dB below the small-signal gain.
.param carrier={lo_freq/2} probe_freq={carrier*5/4} span={4/carrier} gap={1/carrier}
.param first_from=5n second_from={5n + span + gap} third_from={5n + 2*(span + gap)}
.param dbm_first=-50 dbm_second=-20 dbm_third=-14
.param emf_first={sqrt(0.8*10^(dbm_first/10))} emf_second={sqrt(0.8*10^(dbm_second/10))} emf_third={sqrt(0.8*10^(dbm_third/10))}
.csparam carrier={carrier}
.csparam probe_freq={probe_freq}
.csparam span={span}
.csparam first_from={first_from}
.csparam second_from={second_from}
.csparam third_from={third_from}
.csparam emf_first={emf_first}
.csparam emf_second={emf_second}
.csparam emf_third={emf_third}
bprobe_level level 0 v={emf_first} + ({emf_second} - {emf_first})*0.5*(1 + tanh((time - {second_from} + 0.5*{gap})/50p)) + ({emf_third} - {emf_second})*0.5*(1 + tanh((time - {third_from} + 0.5*{gap})/50p))
bprobe_p 0 rf_p i=v(level)/100*sin(2*pi*{probe_freq}*time)
bprobe_n 0 rf_n i=-v(level)/100*sin(2*pi*{probe_freq}*time)

.control
set num_threads=1
save v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) v(xdut.lna_p) v(xdut.lna_n) v(level)
save v(xdut.loi_p) v(xdut.loi_n)
save $load_vectors
let stop = third_from + span
tran 1p $&stop 0 1n

let supply = v(vdd)[0]
let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn
let r_ip = (supply - v(bb_ip)[0])/i_ip[0]
let r_in = (supply - v(bb_in)[0])/i_in[0]
let r_qp = (supply - v(bb_qp)[0])/i_qp[0]
let r_qn = (supply - v(bb_qn)[0])/i_qn[0]
print r_ip r_in r_qp r_qn
echo "emf_first_v = $&emf_first"
meas tran current_ip avg i_ip from=$&first_from to=$&second_from
meas tran current_in avg i_in from=$&first_from to=$&second_from
meas tran current_qp avg i_qp from=$&first_from to=$&second_from
meas tran current_qn avg i_qn from=$&first_from to=$&second_from
print current_ip current_in current_qp current_qn

* PHASORS IN EACH WINDOW
* Sine-referenced, as in the parameter run
let w_probe = 2*pi*probe_freq
let w_beat = 2*pi*(probe_freq - carrier)
let mixer_in = v(xdut.lna_p) - v(xdut.lna_n)
let rf_pins = v(rf_p) - v(rf_n)
let beat_i = i_in - i_ip
let beat_q = i_qn - i_qp
let probe_sin = mixer_in*sin(w_probe*time)
let probe_cos = mixer_in*cos(w_probe*time)
let pins_sin = rf_pins*sin(w_probe*time)
let pins_cos = rf_pins*cos(w_probe*time)
let beat_i_cos = beat_i*cos(w_beat*time)
let beat_i_sin = beat_i*sin(w_beat*time)
let beat_q_cos = beat_q*cos(w_beat*time)
let beat_q_sin = beat_q*sin(w_beat*time)
foreach window first second third
  let from = $window[]_from
  let to = from + span
  foreach part probe_sin probe_cos pins_sin pins_cos beat_i_cos beat_i_sin beat_q_cos beat_q_sin
    meas tran integral_$part integ $part from=$&from to=$&to
  end
  let probe_re_$window = 2*integral_probe_sin/span
  let probe_im_$window = 2*integral_probe_cos/span
  let pins_re_$window = 2*integral_pins_sin/span
  let pins_im_$window = 2*integral_pins_cos/span
  let beat_i_cos_part_$window = 2*integral_beat_i_cos/span
  let beat_i_sin_part_$window = 2*integral_beat_i_sin/span
  let beat_q_cos_part_$window = 2*integral_beat_q_cos/span
  let beat_q_sin_part_$window = 2*integral_beat_q_sin/span
  print probe_re_$window probe_im_$window pins_re_$window pins_im_$window
  print beat_i_cos_part_$window beat_i_sin_part_$window beat_q_cos_part_$window beat_q_sin_part_$window
end

* ALIVE
let lo_i = v(xdut.loi_p) - v(xdut.loi_n)
meas tran lo_swing pp lo_i from=$&first_from to=$&stop
let mixer_i = i_ip + i_in
* The large levels raise the mixer's average current, so only the first window is checked.
meas tran mixer_avg avg mixer_i from=$&first_from to=$&second_from
if (lo_swing gt 0.3) and (mixer_avg gt 60u) and (mixer_avg lt 250u)
  echo "compression_alive = 1"
else
  echo "compression run not alive: LO swing $&lo_swing V, mixer current $&mixer_avg A"
end
.endc
