offset_parked: whole receiver with the LO parked and the RF port quiet, baseband offset before trim

* The operating point sees the LO source at its first level, p low and n high, which parks it as
* in psrr. Parked the other way, the I divider held only 0.18 V at tt on seed 1.
.param enable_at=0 lo_run=1 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.include bench/harness.sp

* LOGIC HELD IN RESET
.include bench/logic_reset.sp

* DIVIDER HOLD
* gmin stepping drops any nodeset and leaves the parked divider balanced. 2 kohm to ground holds it
* in one state, as in psrr. The switch gates are AC-coupled, so the state does not reach the offset.
rhold xdut.div_in 0 2k

.control
set num_threads=1
op

* ALIVE
let i_ip = @n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids]
let i_in = @n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids]
let i_qp = @n.xdut.xmix_q.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms3.nsg13_lv_nmos[ids]
let i_qn = @n.xdut.xmix_q.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_q.xms4.nsg13_lv_nmos[ids]
let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids]
let parked_i = abs(v(xdut.div_ip) - v(xdut.div_in))
let parked_q = abs(v(xdut.div_qp) - v(xdut.div_qn))
let mixer_i = i_ip + i_in
let mixer_q = i_qp + i_qn
let alive = (bias_ua gt 5) and (parked_i gt 0.2) and (parked_q gt 0.2)
let alive = alive and (mixer_i gt 40u) and (mixer_i lt 200u) and (mixer_q gt 40u) and (mixer_q lt 200u)

* OFFSETS
* At an operating point each pin sits exactly its own load current times its own resistance below
* vdd, because the comparator inputs draw no current, so the pins give the offset directly.
let offset_i_signed_mv = 1e3*(v(bb_ip) - v(bb_in))
let offset_q_signed_mv = 1e3*(v(bb_qp) - v(bb_qn))
let offset_mv = max(abs(offset_i_signed_mv), abs(offset_q_signed_mv))
let cm_i_v = (v(bb_ip) + v(bb_in))/2
let cm_q_v = (v(bb_qp) + v(bb_qn))/2
if alive
  print offset_i_signed_mv offset_q_signed_mv offset_mv cm_i_v cm_q_v
else
  echo "parked receiver not alive: bias $&bias_ua uA, divider $&parked_i $&parked_q V, mixer currents $&mixer_i $&mixer_q"
end
.endc
.end
