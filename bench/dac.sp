offset DAC range and step into the mixer loads

.param vdd=1.2

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven enable_in 0 {vdd}
xbuf_en en enable_in vdd 0 sg13g2_buf_1

* BIAS
xbias en bias_ok ib1 ib2 ib3 ib4 ib5 ib6 ib_mix ib8 ip_dac ip_spare vdd 0 bias
xl1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl5 ib5 ib5 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl6 ib6 ib6 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xl8 ib8 ib8 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xlq ip_spare ip_spare 0 0 sg13_lv_nmos w=4u l=10u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* MIXER CURRENT
xmix_diode ib_mix ib_mix 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xmix_p out_p ib_mix 0 0 sg13_lv_nmos w=10u l=1u ng=5 as=2.9p ad=2.9p ps=20.6u pd=20.6u
xmix_n out_n ib_mix 0 0 sg13_lv_nmos w=10u l=1u ng=5 as=2.9p ad=2.9p ps=20.6u pd=20.6u

* LOADS
xload_p vdd out_p 0 rppd w=1u l=24.25u b=0
xload_n vdd out_n 0 rppd w=1u l=24.25u b=0

* OUTPUT RESISTANCE OF THE RUNNING SWITCHES
* The long stand-ins have none to speak of. Twice r_o across the outputs gives each side r_o for a
* differential change, the only kind that the DAC makes, with the value that the parameter run reads
* at ss_cold, tt and ss_hot with typical devices.
.param ro_mixer={temper < 0 ? 60k : temper < 50 ? 46k : 40k}
rro_mixer out_p out_n {2*ro_mixer}
xcw_p out_p 0 cparasitic c=20f
xcw_n out_n 0 cparasitic c=20f

* CODE
vb5 b5 0 dc 0
vb4 b4 0 dc 0
vb3 b3 0 dc 0
vb2 b2 0 dc 0
vb1 b1 0 dc 0
vb0 b0 0 dc 0
vbr br 0 dc 0
xbuf5 d5 b5 vdd 0 sg13g2_buf_1
xbuf4 d4 b4 vdd 0 sg13g2_buf_1
xbuf3 d3 b3 vdd 0 sg13g2_buf_1
xbuf2 d2 b2 vdd 0 sg13g2_buf_1
xbuf1 d1 b1 vdd 0 sg13g2_buf_1
xbuf0 d0 b0 vdd 0 sg13g2_buf_1
xbufr rnd br vdd 0 sg13g2_buf_1

xdut d5 d4 d3 d2 d1 d0 rnd ip_dac out_p out_n en vdd 0 offset_dac

.control
set num_threads=1
let vsup = 0
let ip_dac_ua = 0
let out_low = 0
let diff_round = 0
op
let vsup[0] = v(vdd)
let ip_dac_ua[0] = @n.xdut.xdiode_0.nsg13_lv_nmos[ids]*8e6
destroy

* SWEEP CODES
let diff = vector(64)
let code = 0
while code < 64
  let rest = code
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let level = b5*vsup
  alter vb5 dc = $&level
  let level = b4*vsup
  alter vb4 dc = $&level
  let level = b3*vsup
  alter vb3 dc = $&level
  let level = b2*vsup
  alter vb2 dc = $&level
  let level = b1*vsup
  alter vb1 dc = $&level
  let level = b0*vsup
  alter vb0 dc = $&level
  op
  let diff[code] = v(out_p) - v(out_n)
  if code = 63
    let out_low[0] = v(out_p)
  end
  destroy
  let code = code + 1
end

* ROUNDING UNIT AT MID-SCALE
alter vb5 dc = $&vsup
alter vb4 dc = 0
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
alter vbr dc = $&vsup
op
let diff_round[0] = v(out_p) - v(out_n)
destroy

* FIGURES
* range_pos_mv is the code 0 end, where out_p sits above out_n.
let middle = (diff[31] + diff[32])/2
let range_pos_mv = abs(diff[0] - middle)*1e3
let range_neg_mv = abs(diff[63] - middle)*1e3
let dac_range_mv = range_pos_mv
if range_neg_mv < dac_range_mv
  let dac_range_mv = range_neg_mv
end
let step_mv = 0
let worst_code = 0
let code = 0
while code < 63
  let step = abs(diff[code+1] - diff[code])*1e3
  if step > step_mv
    let step_mv = step
    let worst_code = code
  end
  let code = code + 1
end
let round_mv = abs(diff_round - diff[32])*1e3
let mean_step_mv = abs(diff[63] - diff[0])*1e3/63
if (diff[0] - diff[63]) < 0.01
  echo "dac: no output swing, the DAC or its PTAT input is dead"
  let dac_range_mv = 0
  let range_pos_mv = 0
  let range_neg_mv = 0
  let step_mv = 999
end
let out_low_v = out_low
print range_pos_mv
print range_neg_mv
print dac_range_mv
print step_mv
print worst_code
print mean_step_mv
print round_mv
print ip_dac_ua
print out_low_v
.endc
.end
