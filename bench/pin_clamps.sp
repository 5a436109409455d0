* Each pin is held by 1 S to its channel's common mode, plus or minus half the trial offset and half
* the pin step, both in mV (trial_i, trial_q, pin_step). The common mode follows the pins' mean with a
* 1 ns time constant, which the clamps stretch to microseconds.
ccm_i cm_i 0 1p
ccm_q cm_q 0 1p
btrack_i 0 cm_i i=1m*(0.5*(v(bb_ip) + v(bb_in)) - v(cm_i))
btrack_q 0 cm_q i=1m*(0.5*(v(bb_qp) + v(bb_qn)) - v(cm_q))
bclamp_ip 0 bb_ip i=v(cm_i) + 0.5m*(v(trial_i) + v(pin_step)) - v(bb_ip)
bclamp_in 0 bb_in i=v(cm_i) - 0.5m*(v(trial_i) + v(pin_step)) - v(bb_in)
bclamp_qp 0 bb_qp i=v(cm_q) + 0.5m*(v(trial_q) + v(pin_step)) - v(bb_qp)
bclamp_qn 0 bb_qn i=v(cm_q) - 0.5m*(v(trial_q) + v(pin_step)) - v(bb_qn)
