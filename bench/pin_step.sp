* The pins run free while step_on is low, and each hold node follows its pin within 1 ns. Once
* step_on is high, every pin is held through 1 S at the voltage that it had, p half of step_size above
* it and n half below. Each node's output resistance is its voltage change over its current change
* between a window held with no step and one with the step.
vstep_on step_on 0 pulse(0 0 1 20p 20p 1 2)
vstep_size step_size 0 pulse(0 0 1 20p 20p 1 2)
chold_ip hold_ip 0 1p
chold_in hold_in 0 1p
chold_qp hold_qp 0 1p
chold_qn hold_qn 0 1p
btrack_ip 0 hold_ip i=(1 - v(step_on))*1m*(v(bb_ip) - v(hold_ip))
btrack_in 0 hold_in i=(1 - v(step_on))*1m*(v(bb_in) - v(hold_in))
btrack_qp 0 hold_qp i=(1 - v(step_on))*1m*(v(bb_qp) - v(hold_qp))
btrack_qn 0 hold_qn i=(1 - v(step_on))*1m*(v(bb_qn) - v(hold_qn))
bstep_ip 0 bb_ip i=v(step_on)*(v(hold_ip) + 0.5*v(step_size) - v(bb_ip))
bstep_in 0 bb_in i=v(step_on)*(v(hold_in) - 0.5*v(step_size) - v(bb_in))
bstep_qp 0 bb_qp i=v(step_on)*(v(hold_qp) + 0.5*v(step_size) - v(bb_qp))
bstep_qn 0 bb_qn i=v(step_on)*(v(hold_qn) - 0.5*v(step_size) - v(bb_qn))
