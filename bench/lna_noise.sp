LNA noise figure at 1.84 GHz and at the band edges, loaded by both mixers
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
* The source resistors are noiseless. The noise factor then refers the source to 290 K at every
* corner instead of the simulation temperature.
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
op
let idd_ma = i(vlna)*1000
echo "idd_ma = $&idd_ma"
set alive = 0
if idd_ma > 0.5 and idd_ma < 8
  set alive = 1
end

ac lin 1 1.84g 1.84g
let gain_db = db(abs(v(xmix_i.gp, xmix_i.gn)/v(rf_p, rf_n)))
echo "gain_db = $&gain_db"

* GAIN FOR THE MODEL
* From the RF pins to the mixer inputs, and the pins per unit of source EMF
let lna_gain = v(lna_p, lna_n)/v(rf_p, rf_n)
let a_lna_re = real(lna_gain)
let a_lna_im = imag(lna_gain)
let a_in = mag(v(rf_p, rf_n))
print a_lna_re a_lna_im a_in

* Noise factor from the input-referred noise with the source silent, every 5 MHz from 1805 to
* 1880 MHz, so point 7 is 1.84 GHz
noise v(xmix_i.gp, xmix_i.gn) vemf lin 16 1.805g 1.88g
setplot noise1
let nf_all = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
let nf_1805_db = nf_all[0]
let nf_db = nf_all[7]
let nf_1880_db = nf_all[15]
let nf_band_db = vecmax(nf_all)
let at_1840 = abs(frequency[7] - 1.84e9) lt 1e3
if at_1840 eq 0
  set alive = 0
end
if $alive
  echo "nf_1805_db = $&nf_1805_db"
  echo "nf_db = $&nf_db"
  echo "nf_1880_db = $&nf_1880_db"
  echo "nf_band_db = $&nf_band_db"
else
  echo "LNA current outside 0.5 to 8 mA, no noise figure"
end
.endc

.end
