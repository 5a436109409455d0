psrr: differential output per unit of 100 kHz supply ripple, LO parked and LO running

* TOLERANCE
* Looser than the project's 1e-4, with the step left to the error control: at ss_hot on three seeds
* the rejection moved by 0.07 dB at most, with 38 % fewer steps.
.option reltol=3e-4

.param vdd=1.2
.param enable_at=0 lo_run=1 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.include bench/harness.sp
.csparam supply={vdd}
.csparam lo_freq={lo_freq}

* LOGIC HELD IN RESET
.include bench/logic_reset.sp

* DIVIDER HOLD FOR THE .AC
* The operating point needs gmin stepping, which drops any nodeset and leaves the parked divider
* balanced. 2 kohm to ground pulls div_in far enough that no balanced solution is left, even with
* mismatch. It is raised to 1 Tohm before the transients, where the running LO starts the divider.
rhold xdut.div_in 0 2k

.control
set num_threads=1
let lo_period = 1/lo_freq

* WINDOW
* The window starts 13 ns after the LO does. At ss_cold a 6 ns wait left a start-up residue that
* differed between the two supply levels and read as a rejection of -27 dB.
let from = 48*lo_period
let to = 56*lo_period
let stop = to + 10e-12
let step = 10e-3

* RESULTS KEPT ACROSS THE RUNS
let alive = 1
let h_ac_i = 0
let h_ac_q = 0
let output_i_low = 0
let output_q_low = 0
let output_i_high = 0
let output_q_high = 0
let supply_low = supply - step
let supply_high = supply + step

* LO PARKED
* The operating point sees the LO source at its first level, p low and n high.
alter @vsupply[acmag] = 1
op

* ALIVE WITH THE LO PARKED
let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn
let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids]
let parked_i = abs(v(xdut.div_ip) - v(xdut.div_in))
let parked_q = abs(v(xdut.div_qp) - v(xdut.div_qn))
let mixer_i = i_ip + i_in
let mixer_q = i_qp + i_qn
let alive = (bias_ua gt 5) and (parked_i gt 0.2) and (parked_q gt 0.2)
let alive = alive and (mixer_i gt 40u) and (mixer_i lt 200u) and (mixer_q gt 40u) and (mixer_q lt 200u)
if alive eq 0
  echo "parked receiver not alive: bias $&bias_ua uA, divider $&parked_i $&parked_q V, mixer currents $&mixer_i $&mixer_q"
end

* RIPPLE AT 100 KHZ
ac lin 1 100k 100k
let h_ac_i = mag(v(bb_ip) - v(bb_in))
let h_ac_q = mag(v(bb_qp) - v(bb_qn))

* LO RUNNING AT BOTH SUPPLY LEVELS
* Each side's drop is its own current times its own resistance, read at this run's operating point.
* The load alone is taken, not the load in parallel with the node's output resistance, so this part
* reads 0.5 to 0.8 dB high (r_o is 8 to 16 times the load), which errs on the safe side.
* reset before each transient brings back the logic table's reset outputs, which a later analysis
* would otherwise start without, so the divider hold is raised again after it.
foreach level low high
  reset
  alter rhold = 1e12
  let level_dc = supply_$level
  alter vsupply dc = $&level_dc
  save v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) v(xdut.loi_p) v(xdut.loi_n) v(xdut.loq_p) v(xdut.loq_n)
  save v(code_i5) v(code_i4) v(code_i3) v(code_i2) v(code_i1) v(code_i0)
  save v(code_q5) v(code_q4) v(code_q3) v(code_q2) v(code_q1) v(code_q0)
  save @n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids]
  save $load_vectors
  tran 1p $&stop 0 100p

  * LOAD-NODE CURRENTS
  let i_ip = $load_ip
  let i_in = $load_in
  let i_qp = $load_qp
  let i_qn = $load_qn
  let level_supply = v(vdd)[0]
  let r_ip = (level_supply - v(bb_ip)[0])/i_ip[0]
  let r_in = (level_supply - v(bb_in)[0])/i_in[0]
  let r_qp = (level_supply - v(bb_qp)[0])/i_qp[0]
  let r_qn = (level_supply - v(bb_qn)[0])/i_qn[0]
  meas tran current_ip avg i_ip from=$&from to=$&to
  meas tran current_in avg i_in from=$&from to=$&to
  meas tran current_qp avg i_qp from=$&from to=$&to
  meas tran current_qn avg i_qn from=$&from to=$&to
  let output_i_$level = current_in*r_in - current_ip*r_ip
  let output_q_$level = current_qn*r_qn - current_qp*r_qp

  * ALIVE
  * A failed meas keeps the value that its name held, so every crossing starts at zero.
  let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids][0]
  let mixer_i = current_ip + current_in
  let mixer_q = current_qp + current_qn
  let drive_i = v(xdut.loi_p) - v(xdut.loi_n)
  let drive_q = v(xdut.loq_p) - v(xdut.loq_n)
  let first_i = 0
  let last_i = 0
  let first_q = 0
  let last_q = 0
  meas tran first_i when drive_i=0 cross=1 from=$&from
  meas tran last_i when drive_i=0 cross=8 from=$&from
  meas tran first_q when drive_q=0 cross=1 from=$&from
  meas tran last_q when drive_q=0 cross=8 from=$&from
  let toggle_i = abs((last_i - first_i)/(7*lo_period) - 1) lt 0.05
  let toggle_q = abs((last_q - first_q)/(7*lo_period) - 1) lt 0.05
  let level_alive = (bias_ua gt 5) and toggle_i and toggle_q

  * MID-SCALE CODES
  let half_level = level_supply/2
  let code_i = 32*(v(code_i5) gt half_level) + 16*(v(code_i4) gt half_level) + 8*(v(code_i3) gt half_level) + 4*(v(code_i2) gt half_level) + 2*(v(code_i1) gt half_level) + (v(code_i0) gt half_level)
  let code_q = 32*(v(code_q5) gt half_level) + 16*(v(code_q4) gt half_level) + 8*(v(code_q3) gt half_level) + 4*(v(code_q2) gt half_level) + 2*(v(code_q1) gt half_level) + (v(code_q0) gt half_level)
  meas tran code_i_low min code_i from=$&from to=$&to
  meas tran code_i_high max code_i from=$&from to=$&to
  meas tran code_q_low min code_q from=$&from to=$&to
  meas tran code_q_high max code_q from=$&from to=$&to
  let codes_ok = (code_i_low eq 32) and (code_i_high eq 32) and (code_q_low eq 32) and (code_q_high eq 32)
  let level_alive = level_alive and codes_ok
  let level_alive = level_alive and (mixer_i gt 40u) and (mixer_i lt 200u) and (mixer_q gt 40u) and (mixer_q lt 200u)
  if level_alive eq 0
    echo "receiver at the $level supply not alive: bias $&bias_ua uA, divider toggling $&toggle_i $&toggle_q, mixer currents $&mixer_i $&mixer_q, codes $&codes_ok"
  end
  let alive = alive and level_alive
end

* FIGURES
let running_i = abs(output_i_high - output_i_low)/(2*step)
let running_q = abs(output_q_high - output_q_low)/(2*step)
let psrr_ac_db = 20*log10(max(h_ac_i, h_ac_q))
let psrr_running_db = 20*log10(max(running_i, running_q))
let psrr_db = 20*log10(max(h_ac_i + running_i, h_ac_q + running_q))
if alive
  print psrr_ac_db psrr_running_db psrr_db
else
  echo "no supply rejection figures: receiver not alive"
end
.endc
.end
