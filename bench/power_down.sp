power_down: whole receiver with enable low, supply current at the operating point

.param enable_at=1 lo_run=0 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.include bench/harness.sp
.include bench/logic_reset.sp

* LATCH STATE
* Each comparator's SR latch holds its last decision. The operating point can take the balanced state
* instead, where its two NAND gates draw 33 uA each at ff_cold, and gmin stepping drops a nodeset.
* 1 Mohm pulls each latch into a decided state, and their own currents are taken out of the figure.
rlatch_ip xdut.cmp_ip 0 1meg
rlatch_in xdut.cmp_in vdd 1meg
rlatch_qp xdut.cmp_qp 0 1meg
rlatch_qn xdut.cmp_qn vdd 1meg

.control
set num_threads=1
op
let pulls = (v(xdut.cmp_ip) + v(xdut.cmp_qp) + 2*v(vdd) - v(xdut.cmp_in) - v(xdut.cmp_qn))/1meg
let power_down_ua = 1e6*(-i(vsupply) - pulls)
let enable_v = v(enable)
let bias_ua = 1e6*@n.xdut.xbias.xcore_n1.nsg13_lv_nmos[ids]
print power_down_ua enable_v bias_ua
.endc
.end
