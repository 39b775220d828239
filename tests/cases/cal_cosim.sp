woomix_cal co-simulation against a behavioural IF offset

.param vdd=1.8
.param lsb=2.4m
.include cal_offsets.inc
.include cal_logic.inc

* clock and reset
* Rising clk edges sit at 20 ns + k*40 ns, away from every rst_n edge, to keep the release free of a race.
vclk clk 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)
vrst rst_n 0 pwl(0 0 120n 0 120.05n {vdd} 710n {vdd} 710.05n 0 790n 0 790.05n {vdd})

* DAC codes
bcode_i code_i 0 v = (32*v(dac_i5) + 16*v(dac_i4) + 8*v(dac_i3) + 4*v(dac_i2) + 2*v(dac_i1) + v(dac_i0)) / {vdd}
bcode_q code_q 0 v = (32*v(dac_q5) + 16*v(dac_q4) + 8*v(dac_q3) + 4*v(dac_q2) + 2*v(dac_q1) + v(dac_q0)) / {vdd}

* IF outputs with a 4 ns pole
bif_i if_src_i 0 v = {offset_i} + {lsb}*(v(code_i) - 32)
rif_i if_src_i if_i 4k
cif_i if_i 0 1p
bif_q if_src_q 0 v = {offset_q} + {lsb}*(v(code_q) - 32)
rif_q if_src_q if_q 4k
cif_q if_q 0 1p

* comparators, sign taken on the rising strobe edge and held
asign [if_i if_q] [sign_i sign_q] sign_bridge
.model sign_bridge adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
astrobe [strobe] [strobe_d] strobe_bridge
.model strobe_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alatch_i sign_i strobe_d null null latch_i latch_in latch
alatch_q sign_q strobe_d null null latch_q latch_qn latch
.model latch d_dff(clk_delay=200p set_delay=200p reset_delay=200p rise_delay=50p fall_delay=50p ic=0)
acmp [latch_i latch_q] [cmp_i cmp_q] cmp_bridge
.model cmp_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.control
set num_threads=1
save v(clk) v(rst_n) v(strobe) v(done) v(code_i) v(code_q) v(if_i) v(if_q)
tran 0.1n 1200n
set wr_singlescale
set wr_vecnames
wrdata cal_cosim.txt v(clk) v(rst_n) v(strobe) v(done) v(code_i) v(code_q) v(if_i) v(if_q)
.endc

.end
