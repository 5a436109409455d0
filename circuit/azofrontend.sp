.subckt azofrontend rf_p rf_n lo2x_p lo2x_n cal_clk enable bb_ip bb_in bb_qp bb_qn cal_done
+ code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 vdd vss

* INPUT RECEIVERS
xrx_en en_int enable vdd vss sg13g2_buf_4                       $ enable fans out to every block
xrx_clk clk_int cal_clk vdd vss sg13g2_buf_1

* BIAS
xbias en_int bias_ok ib_lna ib_loin ib_lat1 ib_lat2 ib_drvi ib_drvq ib_mixi ib_mixq ip_daci ip_dacq
+ vdd vss bias

* RF PATH
xlna rf_p rf_n lna_p lna_n ib_lna en_int vdd vss lna
xwire_lna_p lna_p vss cparasitic c=30f                         $ LNA to both mixers
xwire_lna_n lna_n vss cparasitic c=30f

* LO PATH
xlo_in lo2x_p lo2x_n lo_p lo_n ib_loin en_int vdd vss lo_input
xdiv lo_p lo_n div_ip div_in div_qp div_qn ib_lat1 ib_lat2 en_int vdd vss divider
xdrv_i div_ip div_in loi_p loi_n ib_drvi en_int vdd vss lo_driver
xdrv_q div_qp div_qn loq_p loq_n ib_drvq en_int vdd vss lo_driver
xwire_lo_p lo_p vss cparasitic c=20f
xwire_lo_n lo_n vss cparasitic c=20f
xwire_div_ip div_ip vss cparasitic c=20f
xwire_div_in div_in vss cparasitic c=20f
xwire_div_qp div_qp vss cparasitic c=20f
xwire_div_qn div_qn vss cparasitic c=20f
xwire_loi_p loi_p vss cparasitic c=20f
xwire_loi_n loi_n vss cparasitic c=20f
xwire_loq_p loq_p vss cparasitic c=20f
xwire_loq_n loq_n vss cparasitic c=20f

* MIXERS
xmix_i lna_p lna_n loi_p loi_n bb_ip bb_in ib_mixi en_int vdd vss mixer
xmix_q lna_p lna_n loq_p loq_n bb_qp bb_qn ib_mixq en_int vdd vss mixer

* OFFSET DACS
xdac_i code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 rnd_int ip_daci bb_ip bb_in en_int vdd vss offset_dac
xdac_q code_q5 code_q4 code_q3 code_q2 code_q1 code_q0 rnd_int ip_dacq bb_qp bb_qn en_int vdd vss offset_dac

* COMPARATORS
xcmp_i strobe_int bb_ip bb_in cmp_ip cmp_in vdd vss comparator
xcmp_q strobe_int bb_qp bb_qn cmp_qp cmp_qn vdd vss comparator
xwire_bb_ip bb_ip vss cparasitic c=20f                          $ baseband to comparators
xwire_bb_in bb_in vss cparasitic c=20f
xwire_bb_qp bb_qp vss cparasitic c=20f
xwire_bb_qn bb_qn vss cparasitic c=20f

* CALIBRATION LOGIC
* The logic runs in Icarus through d_cosim. The bench defines the model cal_core, because only the
* bench knows where the compiled logic is. Kit cells stand on both sides of the bridges.
* The receive bridge has one threshold: a dead band hands Icarus an unknown between its levels, and
* 0 to x to 1 is two rising edges, which doubled the clock.
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
alogic_rx [clk_int en_int bias_ok cmp_ip cmp_qp] [d_clk d_en d_bias_ok d_cmp_i d_cmp_q] logic_in
alogic [d_clk d_en d_bias_ok d_cmp_i d_cmp_q]
+ [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_rnd d_strobe d_done] cal_core
alogic_tx [d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_cq5 d_cq4 d_cq3 d_cq2 d_cq1 d_cq0 d_rnd d_strobe d_done]
+ [a_ci5 a_ci4 a_ci3 a_ci2 a_ci1 a_ci0 a_cq5 a_cq4 a_cq3 a_cq2 a_cq1 a_cq0 a_rnd a_strobe a_done] logic_out

* OUTPUT DRIVERS
xtx_ci5 code_i5 a_ci5 vdd vss sg13g2_buf_1
xtx_ci4 code_i4 a_ci4 vdd vss sg13g2_buf_1
xtx_ci3 code_i3 a_ci3 vdd vss sg13g2_buf_1
xtx_ci2 code_i2 a_ci2 vdd vss sg13g2_buf_1
xtx_ci1 code_i1 a_ci1 vdd vss sg13g2_buf_1
xtx_ci0 code_i0 a_ci0 vdd vss sg13g2_buf_1
xtx_cq5 code_q5 a_cq5 vdd vss sg13g2_buf_1
xtx_cq4 code_q4 a_cq4 vdd vss sg13g2_buf_1
xtx_cq3 code_q3 a_cq3 vdd vss sg13g2_buf_1
xtx_cq2 code_q2 a_cq2 vdd vss sg13g2_buf_1
xtx_cq1 code_q1 a_cq1 vdd vss sg13g2_buf_1
xtx_cq0 code_q0 a_cq0 vdd vss sg13g2_buf_1
xtx_rnd rnd_int a_rnd vdd vss sg13g2_buf_1
xtx_strobe strobe_int a_strobe vdd vss sg13g2_buf_2              $ clocks both comparators
xtx_done cal_done a_done vdd vss sg13g2_buf_1
.ends
