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
* Once done is high the replica, its dummies and the comparator are off: their bias lines are shorted
* to vss, so every mirror under them stops (about 0.2 mW); a new search pulls done low and starts them
xoffr ib_replica done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; sinks the bias's 2 uA, ~1 mV across
xoffc ib_cmp done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; 1 uA

* Digital inputs through kit buffers into the logic
xbclk clk_buf clk vdd vss sg13g2_buf_1
xbrst rst_n_buf rst_n vdd vss sg13g2_buf_1
xbcal cal_en_buf cal_en vdd vss sg13g2_buf_1
xbcmp cmp_buf cmp_outp vdd vss sg13g2_buf_1
xbcmpn cmpn_buf cmp_outn vdd vss sg13g2_buf_1

* The search, compiled by make rtl, between its bridges. With logic = 0 (the channel bench's
* operating-point run) all three are left out and every output holds the reset state below.
.if (logic == 1)
abin [clk_buf rst_n_buf cal_en_buf cmp_buf] [d_clk d_rst_n d_cal_en d_cmp] to_logic
asar [d_clk d_rst_n d_cal_en d_cmp] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rst d_int d_chop d_sample d_strobe d_done] sar_logic
about [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_rst d_int d_chop d_sample d_strobe d_done]
+ [b_c5 b_c4 b_c3 b_c2 b_c1 b_c0 b_rst b_int b_chop b_sample b_strobe b_done] from_logic
.else
rbc5 b_c5 vss 1meg
rbc4 b_c4 vss 1meg
rbc3 b_c3 vss 1meg
rbc2 b_c2 vss 1meg
rbc1 b_c1 vss 1meg
rbc0 b_c0 vss 1meg
rbr b_rst vss 1meg
rbi b_int vss 1meg
rbh b_chop vss 1meg
rbm b_sample vss 1meg
rbs b_strobe vss 1meg
rbd b_done vss 1meg
.endif

* Logic outputs through kit buffers to the switches, the DAC and the pins. Through the operating point
* and the first 100 ns (reset is held low for microseconds) each one holds the search's reset state,
* code 32 and the replica in reset, so that the analog blocks solve without iterating across the bridges
bhc5 l_c5 vss v = time > 100n ? v(b_c5, vss) : v(vdd, vss)
bhc4 l_c4 vss v = time > 100n ? v(b_c4, vss) : 0
bhc3 l_c3 vss v = time > 100n ? v(b_c3, vss) : 0
bhc2 l_c2 vss v = time > 100n ? v(b_c2, vss) : 0
bhc1 l_c1 vss v = time > 100n ? v(b_c1, vss) : 0
bhc0 l_c0 vss v = time > 100n ? v(b_c0, vss) : 0
bhr l_rst vss v = time > 100n ? v(b_rst, vss) : v(vdd, vss)
bhi l_int vss v = time > 100n ? v(b_int, vss) : 0
bhh l_chop vss v = time > 100n ? v(b_chop, vss) : 0
bhm l_sample vss v = time > 100n ? v(b_sample, vss) : 0
bhs l_strobe vss v = time > 100n ? v(b_strobe, vss) : 0
bhd l_done vss v = time > 100n ? v(b_done, vss) : 0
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
