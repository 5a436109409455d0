rx_noise: baseband output noise at 100 kHz with the LO parked and the switches steered, for the receiver's noise estimate

.param enable_at=0 lo_run=0 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.include bench/harness.sp
.include bench/logic_reset.sp

* SWITCH STEERING
* ngspice has no periodic noise analysis, so the mixers are frozen in one LO phase, as for the pole in
* the gain bench. The transconductor's flicker noise then reaches the output unchopped, which makes
* the figure pessimistic.
vsteer_ip steer_ip xdut.xmix_i.vsw 0.25
vsteer_in steer_in xdut.xmix_i.vsw -0.25
vsteer_qp steer_qp xdut.xmix_q.vsw 0.25
vsteer_qn steer_qn xdut.xmix_q.vsw -0.25
rsteer_ip steer_ip xdut.xmix_i.sp 1k
rsteer_in steer_in xdut.xmix_i.sn 1k
rsteer_qp steer_qp xdut.xmix_q.sp 1k
rsteer_qn steer_qn xdut.xmix_q.sn 1k

* NOISE INPUT
* .noise needs an input source with an AC value. Only the output noise is read.
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* The sparse solver is set because KLU gives wrong .noise results.
.option sparse

.control
set num_threads=1
op
noise v(bb_ip, bb_in) vnoise_input lin 1 100k 100k
let bb_noise_nv = 1e9*onoise_spectrum
print bb_noise_nv
.endc
.end
