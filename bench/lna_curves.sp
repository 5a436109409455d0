LNA input match and noise figure from 1.7 to 2.0 GHz, loaded by both mixers
.param vdd=1.2

* The sparse solver is set because KLU gives wrong .noise results.
.option sparse

* REAL LOADS
* The bias and the mixers are included here, because a configuration of the LNA alone supplies
* only the LNA.
.include circuit/bias.sp
.include circuit/mixer.sp

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vlna vdd vdd_lna 0
venable en 0 {vdd}
xbias en bias_ok ib_lna ib_loin ib_lat1 ib_lat2 ib_drvi ib_drvq ib_mixi ib_mixq ip_daci ip_dacq vdd 0 bias

* UNUSED BIAS OUTPUTS
xsink_loin ib_loin ib_loin 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_lat1 ib_lat1 ib_lat1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_lat2 ib_lat2 ib_lat2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_drvi ib_drvi ib_drvi 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_drvq ib_drvq ib_drvq 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_daci ip_daci ip_daci 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink_dacq ip_dacq ip_dacq 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SOURCE
* 50 ohm a side, 100 ohm differential. The resistors are noiseless, so the noise factor refers the
* source to 290 K at every corner. Being noiseless does not change the reflection.
vemf emf 0 dc 0 ac 1
esource_p emf_p 0 emf 0 0.5
esource_n emf_n 0 emf 0 -0.5
rsource_p emf_p rf_p 50 noisy=0
rsource_n emf_n rf_n 50 noisy=0

* LNA
xdut rf_p rf_n lna_p lna_n ib_lna en vdd_lna 0 lna
xwire_p lna_p 0 cparasitic c=30f
xwire_n lna_n 0 cparasitic c=30f

* MIXERS WITH LO PARKED
vlo_p lo_high 0 {vdd-0.1}
vlo_n lo_low 0 {vdd-0.5}
rloi_p lo_high loi_p 1k
rloi_n lo_low loi_n 1k
rloq_p lo_high loq_p 1k
rloq_n lo_low loq_n 1k
xmix_i lna_p lna_n loi_p loi_n bb_ip bb_in ib_mixi en vdd 0 mixer
xmix_q lna_p lna_n loq_p loq_n bb_qp bb_qn ib_mixq en vdd 0 mixer
cbb_ip bb_ip 0 2p
cbb_in bb_in 0 2p
cbb_qp bb_qp 0 2p
cbb_qn bb_qn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd_ma = i(vlna)*1000
echo "idd_ma = $&idd_ma"
set alive = 0
if idd_ma > 0.5 and idd_ma < 8
  set alive = 1
end

* SWEEPS
* 61 points in 5 MHz steps, so points 21 to 36 are 1805 to 1880 MHz.
ac lin 61 1.7g 2.0g
let s11 = db(abs(2*v(rf_p, rf_n)/v(emf) - 1))
let s11_worst_db = vecmax(s11[21,36])
if $alive
  wrdata s11.txt s11
  echo "s11_worst_db = $&s11_worst_db"
end

noise v(xmix_i.gp, xmix_i.gn) vemf lin 61 1.7g 2.0g
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
let nf_worst_db = vecmax(nf[21,36])
if $alive
  wrdata nf.txt nf
  echo "nf_worst_db = $&nf_worst_db"
else
  echo "LNA current outside 0.5 to 8 mA, no curves"
end
.endc

.end
