* woomix_cal SAR in d_cosim on Icarus, bridged to the analog nodes

* analog to digital
acal_in [clk rst_n cmp_i cmp_q] [cal_clk cal_rst_n cal_cmp_i cal_cmp_q] cal_in_bridge
.model cal_in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SAR, vectors MSB first: in = {clk, rst_n, cmp_i, cmp_q}, out = {dac_i[5:0], dac_q[5:0], strobe, done}
acal [cal_clk cal_rst_n cal_cmp_i cal_cmp_q]
+ [cal_dac_i5 cal_dac_i4 cal_dac_i3 cal_dac_i2 cal_dac_i1 cal_dac_i0
+  cal_dac_q5 cal_dac_q4 cal_dac_q3 cal_dac_q2 cal_dac_q1 cal_dac_q0 cal_strobe cal_done] cal_sar
.model cal_sar d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/woomix_cal.vvp"]

* digital to analog
acal_out [cal_dac_i5 cal_dac_i4 cal_dac_i3 cal_dac_i2 cal_dac_i1 cal_dac_i0
+  cal_dac_q5 cal_dac_q4 cal_dac_q3 cal_dac_q2 cal_dac_q1 cal_dac_q0 cal_strobe cal_done]
+ [dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0 strobe done] cal_out_bridge
.model cal_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
