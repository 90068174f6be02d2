* lugsail-shaper channel: CSA, shaper, calibration loop and bias, with the search in SystemVerilog
.subckt channel vdd vss in outp outn iref clk rst_n cal_en sub_en done code5 code4 code3 code2 code1 code0

* Bias
xbias vdd vss iref ib_csa ib_servo ib_shaper ib_replica ib_dac ib_cmp vref vcm1 vcm2 vrefp vrefn vthp vthn vdref bias

* Front end: CSA with pole-zero copies into node 1, and its baseline servo
xcsa vdd vss in csa_out vg pzp pzn vref ib_csa csa
xservo vdd vss csa_out vref vg ib_servo servo

* Shaper
xshaper vdd vss pzp pzn outp outn vtune sub_en vcm1 vcm2 ib_shaper vdref shaper

* Calibration: tune DAC, replica and comparator
xdac vdd vss code0 code1 code2 code3 code4 code5 vtune ib_dac tune_dac
xreplica vdd vss vtune sub_en vcm2 vrefp vrefn vthp vthn rep_rst rep_int rep_chop ib_replica rep_outp rep_outn vdref replica
xcmp vdd vss rep_outp rep_outn vcm2 sample strobe cmp_outp cmp_outn ib_cmp comparator

* Digital inputs through kit buffers into the logic
xbclk clk_buf clk vdd vss sg13g2_buf_1
xbrst rst_n_buf rst_n vdd vss sg13g2_buf_1
xbcal cal_en_buf cal_en vdd vss sg13g2_buf_1
xbcmp cmp_buf cmp_outp vdd vss sg13g2_buf_1
xbcmpn cmpn_buf cmp_outn vdd vss sg13g2_buf_1
abin [clk_buf rst_n_buf cal_en_buf cmp_buf] [d_clk d_rst_n d_cal_en d_cmp] to_logic

* The search, compiled by make rtl
asar [d_clk d_rst_n d_cal_en d_cmp] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rst d_int d_chop d_sample d_strobe d_done] sar_logic

* Logic outputs through kit buffers to the switches, the DAC and the pins
about [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rst d_int d_chop d_sample d_strobe d_done]
+ [l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_rst l_int l_chop l_sample l_strobe l_done] from_logic
xbc5 code5 l_c5 vdd vss sg13g2_buf_1
xbc4 code4 l_c4 vdd vss sg13g2_buf_1
xbc3 code3 l_c3 vdd vss sg13g2_buf_1
xbc2 code2 l_c2 vdd vss sg13g2_buf_1
xbc1 code1 l_c1 vdd vss sg13g2_buf_1
xbc0 code0 l_c0 vdd vss sg13g2_buf_1
xbr rep_rst l_rst vdd vss sg13g2_buf_1
xbi rep_int l_int vdd vss sg13g2_buf_1
xbh rep_chop l_chop vdd vss sg13g2_buf_1
xbm sample l_sample vdd vss sg13g2_buf_1
xbs strobe l_strobe vdd vss sg13g2_buf_1
xbd done l_done vdd vss sg13g2_buf_1

* Wire estimates
cwout csa_out vss 20f
cwvg vg vss 10f
cwstb strobe vss 10f
cwsmp sample vss 10f
.ends channel

* Bridge and logic models, at the top level so that their thresholds follow the deck's vdd
* (inside the subcircuit, {0.45*vdd} was not evaluated and every input read as a constant 1). The input
* bridge has one threshold, vdd/2: with a band between in_low and in_high an edge can pass through the
* unknown state, and 0 -> x -> 1 is two rising edges to the logic.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
