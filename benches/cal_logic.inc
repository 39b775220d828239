* woomix_cal SAR in d_cosim on Icarus, bridged to the analog nodes

* analog to digital
acal_in [clk rst_n cmp_i cmp_q] [cal_clk cal_rst_n cal_cmp_i cal_cmp_q] cal_in_bridge
.model cal_in_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SAR, vectors MSB first: in = {clk, rst_n, cmp_i, cmp_q}, out = {dac_i[5:0], dac_q[5:0], strobe, done}
acal [cal_clk cal_rst_n cal_cmp_i cal_cmp_q]
+ [cal_dac_i5 cal_dac_i4 cal_dac_i3 cal_dac_i2 cal_dac_i1 cal_dac_i0
+  cal_dac_q5 cal_dac_q4 cal_dac_q3 cal_dac_q2 cal_dac_q1 cal_dac_q0 cal_strobe cal_done] cal_sar
* ngspice lowers the case of a .model line, sim_args included, so a path into a checkout whose name has
* capitals would not be found, and ivlng can then deadlock. The SAR is loaded by its bare name from the
* run folder, where the control block below copies it before the transient.
.model cal_sar d_cosim simulation="ivlng" delay=10p sim_args=["woomix_cal.vvp"]

* digital to analog
acal_out [cal_dac_i5 cal_dac_i4 cal_dac_i3 cal_dac_i2 cal_dac_i1 cal_dac_i0
+  cal_dac_q5 cal_dac_q4 cal_dac_q3 cal_dac_q2 cal_dac_q1 cal_dac_q0 cal_strobe cal_done]
+ [dac_i5 dac_i4 dac_i3 dac_i2 dac_i1 dac_i0 dac_q5 dac_q4 dac_q3 dac_q2 dac_q1 dac_q0 strobe done] cal_out_bridge
.model cal_out_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* SAR into the run folder, or stop here
.control
shell cp "$ROOT/build/rtl/woomix_cal.vvp" woomix_cal.vvp || rm -f woomix_cal.vvp
let sar_copied = `test -s woomix_cal.vvp && echo 1 || echo 0`
if sar_copied = 0
  echo "Error: the SAR is not in the run folder (build/rtl/woomix_cal.vvp, make rtl)"
  quit 1
end
.endc
