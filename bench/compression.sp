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

* WINDOWS
* Every window lasts whole divided periods. The pins run free for 9 periods of LO start-up and are
* then clamped at their reference voltages. With the RF quiet, one window reads the static currents
* and one the output resistance, with the pins 0.1 V apart. A probe at 5/4 of the carrier then beats
* once in the first window of 4 periods. A tone at the carrier follows at 0 deg, first at -50 dBm for
* the LNA gain and then at -32 dBm, where eight windows take one pin of each channel 0.1 to 0.8 V
* down. The pins then return to their references and the probe comes back at -20 and -14 dBm. The
* return gets three periods, because the jump from 0.8 V disturbs the conversion for about one.
* The -32 dBm windows wait 62 periods (34 ns) for the bias to follow the tone: at ss_cold the larger
* node current fell by 17 % and the rise of the mean by half over the first 35 ns, most of it in 20.
.param carrier={lo_freq/2} period={1/carrier} probe_freq={carrier*5/4} span={4*period} short={2*period}
.param reference_at={9*period} quiet_from={11*period} step_from={14*period} first_from={17*period}
.param small_from={22*period} large_from={86*period}
.param clamp1_from={89*period} clamp2_from={92*period} clamp3_from={95*period} clamp4_from={98*period}
.param clamp5_from={101*period} clamp6_from={104*period} clamp7_from={107*period} clamp8_from={110*period}
.param second_from={115*period} third_from={120*period}
.param step=0.1 clamp1=0.1 clamp2=0.2 clamp3=0.3 clamp4=0.4 clamp5=0.5 clamp6=0.6 clamp7=0.7 clamp8=0.8
.csparam carrier={carrier}
.csparam period={period}
.csparam probe_freq={probe_freq}
.csparam span={span}
.csparam short={short}
.csparam reference_at={reference_at}
.csparam quiet_from={quiet_from}
.csparam step_from={step_from}
.csparam first_from={first_from}
.csparam small_from={small_from}
.csparam large_from={large_from}
.csparam clamp1_from={clamp1_from}
.csparam clamp2_from={clamp2_from}
.csparam clamp3_from={clamp3_from}
.csparam clamp4_from={clamp4_from}
.csparam clamp5_from={clamp5_from}
.csparam clamp6_from={clamp6_from}
.csparam clamp7_from={clamp7_from}
.csparam clamp8_from={clamp8_from}
.csparam second_from={second_from}
.csparam third_from={third_from}

* RF
* Available power from the 100 ohm source. The probe at 5/4 of the carrier is at -50 dBm in the
* first window and at -20 and -14 dBm in the last two, which bracket the RF path's fall through 1 dB
* below its small-signal gain after it first expands. The tone at the carrier is at -50 dBm, then at
* -32 dBm, where the larger node current of each channel is about 2.5 times its static current, as
* near the compression point at tt.
.param dbm_first=-50 dbm_second=-20 dbm_third=-14 dbm_small=-50 dbm_large=-32
.param emf_first={sqrt(0.8*10^(dbm_first/10))} emf_second={sqrt(0.8*10^(dbm_second/10))}
.param emf_third={sqrt(0.8*10^(dbm_third/10))} emf_small={sqrt(0.8*10^(dbm_small/10))}
.param emf_large={sqrt(0.8*10^(dbm_large/10))}
.csparam emf_first={emf_first}
.csparam emf_small={emf_small}
.csparam emf_large={emf_large}
vprobe_level probe_level 0 pwl(0 0 {first_from - period} 0 {first_from - period + 50p} {emf_first}
+ {small_from - period} {emf_first} {small_from - period + 50p} 0
+ {second_from - 3*period} 0 {second_from - 3*period + 50p} {emf_second}
+ {third_from - period} {emf_second} {third_from - period + 50p} {emf_third})
bprobe_p 0 rf_p i=v(probe_level)/100*sin(2*pi*{probe_freq}*time)
bprobe_n 0 rf_n i=-v(probe_level)/100*sin(2*pi*{probe_freq}*time)
vcarrier_level carrier_level 0 pwl(0 0 {small_from - period} 0 {small_from - period + 50p} {emf_small}
+ {small_from + 2*period} {emf_small} {small_from + 2*period + 50p} {emf_large}
+ {second_from - 3*period} {emf_large} {second_from - 3*period + 50p} 0)
bcarrier_p 0 rf_p i=v(carrier_level)/100*sin(2*pi*{carrier}*time)
bcarrier_n 0 rf_n i=-v(carrier_level)/100*sin(2*pi*{carrier}*time)

* PIN CLAMPS
* Each pin is held through 1 ohm at its reference, p half the step above and n half below it, and
* one pin of each channel the clamp voltage down. The references are set at reference_at, just
* before the clamps close. A channel's sign is set after the -32 dBm window, so that the clamp takes
* the node with the larger current down: n for 1 and p for -1. The other pin stays at its
* reference, because above vdd it would take currents that a settled pin never sees. The first
* clamp step waits a quarter period after the sign is set, because a sign that changed while the
* clamp was moving stopped the run with too small a time step.
vclamp_on clamp_on 0 pwl(0 0 {reference_at} 0 {reference_at + 50p} 1)
vstep pin_step 0 pwl(0 0 {step_from - period} 0 {step_from - period + 50p} {step}
+ {first_from - period} {step} {first_from - period + 50p} 0)
vclamp clamp 0 pwl(0 0 {clamp1_from - 0.75*period} 0 {clamp1_from - 0.75*period + 50p} {clamp1}
+ {clamp2_from - period} {clamp1} {clamp2_from - period + 50p} {clamp2}
+ {clamp3_from - period} {clamp2} {clamp3_from - period + 50p} {clamp3}
+ {clamp4_from - period} {clamp3} {clamp4_from - period + 50p} {clamp4}
+ {clamp5_from - period} {clamp4} {clamp5_from - period + 50p} {clamp5}
+ {clamp6_from - period} {clamp5} {clamp6_from - period + 50p} {clamp6}
+ {clamp7_from - period} {clamp6} {clamp7_from - period + 50p} {clamp7}
+ {clamp8_from - period} {clamp7} {clamp8_from - period + 50p} {clamp8}
+ {second_from - 3*period} {clamp8} {second_from - 3*period + 50p} 0)
vreference_ip reference_ip 0 0
vreference_in reference_in 0 0
vreference_qp reference_qp 0 0
vreference_qn reference_qn 0 0
vsign_i sign_i 0 1
vsign_q sign_q 0 1
bclamp_ip 0 bb_ip i=v(clamp_on)*(v(reference_ip) + 0.5*v(pin_step) - 0.5*(1 - v(sign_i))*v(clamp) - v(bb_ip))
bclamp_in 0 bb_in i=v(clamp_on)*(v(reference_in) - 0.5*v(pin_step) - 0.5*(1 + v(sign_i))*v(clamp) - v(bb_in))
bclamp_qp 0 bb_qp i=v(clamp_on)*(v(reference_qp) + 0.5*v(pin_step) - 0.5*(1 - v(sign_q))*v(clamp) - v(bb_qp))
bclamp_qn 0 bb_qn i=v(clamp_on)*(v(reference_qn) - 0.5*v(pin_step) - 0.5*(1 + v(sign_q))*v(clamp) - v(bb_qn))

.control
set num_threads=1
save v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(rf_p) v(rf_n) v(xdut.lna_p) v(xdut.lna_n) v(clamp) v(pin_step)
save v(xdut.loi_p) v(xdut.loi_n)
save $load_vectors
* After a resume, ngspice went on past the transient's end and could fail there, so the run ends on
* a stop condition one period after the last window, inside the transient.
let stop = third_from + span + period
let transient_end = stop + 2*period
stop when time > $&reference_at
tran 1p $&transient_end 0 1n

* REFERENCE PINS
* Each pin is clamped where its load carries the node's current over the two periods before the
* clamps close, within about 10 mV of where it would settle. The op point's pins sit about 60 mV higher.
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
let start_from = reference_at - short
foreach node ip in qp qn
  meas tran start_$node avg i_$node from=$&start_from to=$&reference_at
  let reference = supply - r_$node*start_$node
  alter vreference_$node = $&reference
  echo "v_$node = $&reference"
end

* CLAMP SIGNS
* delete all clears each stop condition, which would otherwise end the run again at once.
let large_to = large_from + short
delete all
stop when time > $&large_to
resume
let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn
foreach channel i q
  meas tran sign_p avg i_$channel[]p from=$&large_from to=$&large_to
  meas tran sign_n avg i_$channel[]n from=$&large_from to=$&large_to
  let sign = 1
  if sign_p gt sign_n
    let sign = -1
  end
  alter vsign_$channel = $&sign
  echo "sign_$channel = $&sign"
end
delete all
stop when time > $&stop
resume

let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn
echo "emf_first_v = $&emf_first"
echo "emf_small_v = $&emf_small"
echo "emf_large_v = $&emf_large"

* PROBE WINDOWS
* Sine-referenced, as in the parameter run. Each channel's beat is n less p.
let w_probe = 2*pi*probe_freq
let w_beat = 2*pi*(probe_freq - carrier)
let mixer_in = v(xdut.lna_p) - v(xdut.lna_n)
let rf_pins = v(rf_p) - v(rf_n)
let probe_sin = mixer_in*sin(w_probe*time)
let probe_cos = mixer_in*cos(w_probe*time)
let pins_sin = rf_pins*sin(w_probe*time)
let pins_cos = rf_pins*cos(w_probe*time)
let beat_i = i_in - i_ip
let beat_q = i_qn - i_qp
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

* CARRIER WINDOWS
let carrier_sin = mixer_in*sin(2*pi*carrier*time)
let carrier_cos = mixer_in*cos(2*pi*carrier*time)
let carrier_pins_sin = rf_pins*sin(2*pi*carrier*time)
let carrier_pins_cos = rf_pins*cos(2*pi*carrier*time)
foreach window small large
  let from = $window[]_from
  let to = from + short
  foreach part carrier_sin carrier_cos carrier_pins_sin carrier_pins_cos
    meas tran integral_$part integ $part from=$&from to=$&to
  end
  let carrier_re_$window = 2*integral_carrier_sin/short
  let carrier_im_$window = 2*integral_carrier_cos/short
  let carrier_pins_re_$window = 2*integral_carrier_pins_sin/short
  let carrier_pins_im_$window = 2*integral_carrier_pins_cos/short
  print carrier_re_$window carrier_im_$window carrier_pins_re_$window carrier_pins_im_$window
end

* NODE CURRENTS AND PINS
* The probe windows last one beat and the others two periods.
let length_quiet = short
let length_step = short
let length_first = span
let length_small = short
let length_large = short
let length_clamp1 = short
let length_clamp2 = short
let length_clamp3 = short
let length_clamp4 = short
let length_clamp5 = short
let length_clamp6 = short
let length_clamp7 = short
let length_clamp8 = short
let length_second = span
let length_third = span
foreach window quiet step first small large clamp1 clamp2 clamp3 clamp4 clamp5 clamp6 clamp7 clamp8 second third
  let from = $window[]_from
  let to = from + length_$window
  foreach node ip in qp qn
    meas tran current_$node[]_$window avg i_$node from=$&from to=$&to
    meas tran pin_$node[]_$window avg v(bb_$node) from=$&from to=$&to
    print current_$node[]_$window pin_$node[]_$window
  end
  meas tran clamp_v_$window avg v(clamp) from=$&from to=$&to
  meas tran step_v_$window avg v(pin_step) from=$&from to=$&to
  print clamp_v_$window step_v_$window
end

* STATIC CURRENTS AND OUTPUT RESISTANCE
* The static currents are the quiet window's, at the reference pins. The step's output resistance
* is taken from the difference of the two nodes' changes and given to both: a common drift of 0.3 uA
* a few periods after the clamps close moved each node's own change by as much as half.
foreach node ip in qp qn
  let current_$node = current_$node[]_quiet
end
print current_ip current_in current_qp current_qn
foreach channel i q
  let change_p = current_$channel[]p_step - current_$channel[]p_quiet
  let change_n = current_$channel[]n_step - current_$channel[]n_quiet
  let ro_$channel[]p = step_v_step/(change_p - change_n)
  let ro_$channel[]n = ro_$channel[]p
end
print ro_ip ro_in ro_qp ro_qn

* ALIVE
let lo_i = v(xdut.loi_p) - v(xdut.loi_n)
meas tran lo_swing pp lo_i from=$&quiet_from to=$&stop
let mixer_avg = current_ip_quiet + current_in_quiet
if (lo_swing gt 0.3) and (mixer_avg gt 40u) and (mixer_avg lt 250u)
  echo "compression_alive = 1"
else
  echo "compression run not alive: LO swing $&lo_swing V, mixer current $&mixer_avg A"
end
.endc
