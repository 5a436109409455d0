rx_noise: receiver noise estimate from .noise, with the switches frozen, split at the mixer switches

.param enable_at=0 lo_run=0 lo_freq=3.68g rf_emf=0 rf_phase=0 clock_run=0
.include bench/harness.sp
.include bench/logic_reset.sp

* SWITCH STEERING
* ngspice has no periodic noise analysis, so the mixers are frozen in one LO phase, as for the pole in
* the gain bench: xms1 and xms4 on, xms2 and xms3 off.
vsteer_ip steer_ip xdut.xmix_i.vsw 0.25
vsteer_in steer_in xdut.xmix_i.vsw -0.25
vsteer_qp steer_qp xdut.xmix_q.vsw 0.25
vsteer_qn steer_qn xdut.xmix_q.vsw -0.25
rsteer_ip steer_ip xdut.xmix_i.sp 1k
rsteer_in steer_in xdut.xmix_i.sn 1k
rsteer_qp steer_qp xdut.xmix_q.sp 1k
rsteer_qn steer_qn xdut.xmix_q.sn 1k

* RF DRIVE
* The harness's RF sources have no AC value, so 1 V of differential EMF is applied in Norton form,
* 10 mA into each pin across the harness's own 50 ohm.
irf_p 0 rf_p dc 0 ac 10m 0
irf_n 0 rf_n dc 0 ac 10m 180

* BASEBAND PROBE
* A differential test current into the I pins gives their impedance at 1.84 GHz and at 100 kHz, which
* refers the RF output to the switch current and converts that current back to the pins.
iprobe bb_in bb_ip dc 0 ac 0

* The sparse solver is set because KLU gives wrong .noise results.
.option sparse

.control
set num_threads=1
set sqrnoise
set filetype=ascii
op

* FROZEN STATE
let switch_on_ua = 1e6*(@n.xdut.xmix_i.xms1.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms4.nsg13_lv_nmos[ids])/2
let switch_off_ua = 1e6*(@n.xdut.xmix_i.xms2.nsg13_lv_nmos[ids] + @n.xdut.xmix_i.xms3.nsg13_lv_nmos[ids])/2
print switch_on_ua switch_off_ua

* TRANSFERS
ac lin 1 1.84g 1.84g
let rf_transfer_mv = 1e3*mag(v(bb_ip, bb_in))
print rf_transfer_mv
alter @irf_p[acmag] = 0
alter @irf_n[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1.84g 1.84g
let z_rf_ohm = mag(v(bb_ip, bb_in))
print z_rf_ohm
ac lin 1 100k 100k
let z_bb_kohm = 1e-3*mag(v(bb_ip, bb_in))
print z_bb_kohm
alter @iprobe[acmag] = 0
alter @irf_p[acmag] = 10m
alter @irf_n[acmag] = 10m

* NOISE
* One summary point per run keeps every device's contribution, in V^2/Hz with sqrnoise. The two
* plots go to files, and bench/rx_noise.py sums them by device: the LNA and the mixers ahead of the
* switches at 1.84 GHz, the switches, loads, DACs and comparators at 100 kHz.
noise v(bb_ip, bb_in) irf_p lin 1 1.84g 1.84g 1
write rx_noise_rf.raw
noise v(bb_ip, bb_in) irf_p lin 1 100k 100k 1
write rx_noise_bb.raw
.endc
.end
