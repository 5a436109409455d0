offset_running: whole receiver with the LO running and the RF port quiet, baseband offset before trim

.param enable_at=0 lo_run=1 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.model cal_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_logic_reset.vvp"]
.include bench/harness.sp

* DIVIDER START STATE
* The LO source starts with p low, and a balanced divider would wait for noise that ngspice lacks.
.nodeset v(xdut.div_ip)={vdd} v(xdut.div_in)={vdd-0.4} v(xdut.div_qp)={vdd} v(xdut.div_qn)={vdd-0.4}

.control
set num_threads=1
save v(vdd) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vsupply) v(xdut.loi_p) v(xdut.loi_n)
save $load_vectors

* LO RUNNING, RF QUIET
* 5 ns for the LO path to start, then 16 periods of the divided LO
let period = 2/3.68e9
let window_from = 5n
let window_to = 5n + 16*period
tran 2p 13.8n 0 2p
let i_ip = $load_ip
let i_in = $load_in
let i_qp = $load_qp
let i_qn = $load_qn

* LOAD RESISTANCES
* The first point of the transient is this run's operating point. ngspice starts one Icarus per run,
* so no separate .op can precede the transient.
let supply = v(vdd)[0]
let r_ip = (supply - v(bb_ip)[0])/i_ip[0]
let r_in = (supply - v(bb_in)[0])/i_in[0]
let r_qp = (supply - v(bb_qp)[0])/i_qp[0]
let r_qn = (supply - v(bb_qn)[0])/i_qn[0]
let idd_op = -i(vsupply)[0]
print r_ip r_in r_qp r_qn

let lo_diff = v(xdut.loi_p) - v(xdut.loi_n)
let mixer_i = i_ip + i_in
let mixer_q = i_qp + i_qn
meas tran mixer_i_avg avg mixer_i from=$&window_from to=$&window_to
meas tran mixer_q_avg avg mixer_q from=$&window_from to=$&window_to
meas tran lo_swing pp lo_diff from=$&window_from to=$&window_to
meas tran i_ip_before avg i_ip from=$&window_from to=$&window_to
meas tran i_in_before avg i_in from=$&window_from to=$&window_to
meas tran i_qp_before avg i_qp from=$&window_from to=$&window_to
meas tran i_qn_before avg i_qn from=$&window_from to=$&window_to
meas tran idd_avg avg i(vsupply) from=$&window_from to=$&window_to

* ALIVE
let alive = (idd_op gt 2m) and (mixer_i_avg gt 40u) and (mixer_i_avg lt 200u) and (mixer_q_avg gt 40u) and (mixer_q_avg lt 200u) and (lo_swing gt 0.3)
if alive
  let idd_ma = -1e3*idd_avg
  print idd_ma
  print i_ip_before i_in_before i_qp_before i_qn_before
else
  echo "receiver not alive: supply $&idd_op, mixer currents $&mixer_i_avg $&mixer_q_avg, LO swing $&lo_swing"
end
.endc
.end
