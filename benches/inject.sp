woomix calibration with injected offsets of either sign
.include ../circuits/balun.spice
.include ../circuits/lo_driver.spice
.include ../circuits/mixer_core.spice
.include ../circuits/ota.spice
.include ../circuits/tia.spice
.include ../circuits/dac.spice
.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include ../circuits/woomix.spice
.include cal_logic.inc

.param flo=1.215e9 tlo={1/flo} tedge=50p
* about 50 mV at the IF output through R_f (2.4 kohm), one sign for each search, so that the searches
* end near the last codes on either side of mid code
.param iinj=20u

* supply ramps over 20 ns with the LO already running
vdd vdd 0 pwl(0 0 20n {vdd})
* reference current from a source on the same supply: it ramps with the supply, and 10 Mohm
* across it stands for the reference's output resistance (about 0.1 uA more at the diode)
ibias vdd ibias pwl(0 0 20n 10u)
rbias vdd ibias 10meg

* synthesizer LO phases, 50 ohm lines
vl0 s0 0 pulse(0 {vdd} {0*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl45 s45 0 pulse(0 {vdd} {1*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl180 s180 0 pulse(0 {vdd} {4*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl225 s225 0 pulse(0 {vdd} {5*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rl0 s0 lo0 50
rl45 s45 lo45 50
rl180 s180 lo180 50
rl225 s225 lo225 50

* RF port terminated and silent
rrf rf 0 50

* 25 MHz calibration clock, rising at 20 ns + k 40 ns
* Reset is released at 160 ns, asserted again at 486 ns while the injected offset changes sign, and
* released at 520 ns, on a falling clock edge like the first release. One transient holds both
* searches, because ngspice hangs in d_cosim when a deck runs a second transient after reset.
vclk clk 0 pulse(0 {vdd} 20n 50p 50p {20n-50p} 40n)
vrst rst_n 0 pwl(0 0 160n 0 160.05n {vdd} 486n {vdd} 486.05n 0 520n 0 520.05n {vdd})

xdut rf lo0 lo45 lo180 lo225 ibias
+ dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5
+ strobe if_ip if_in if_qp if_qn cmp_i cmp_q vdd 0 woomix

* offset currents into one summing node of each path, opposite signs in I and Q
iinj_i 0 xdut.sum_ip pwl(0 {iinj} 486n {iinj} 491n {-iinj})
iinj_q 0 xdut.sum_qn pwl(0 {iinj} 486n {iinj} 491n {-iinj})

* KLU gives the same waveforms as the default solver in less time
.option klu

.control
set num_threads=1
save v(if_ip) v(if_in) v(if_qp) v(if_qn) v(done) v(vdd)
save v(dac_i0) v(dac_i1) v(dac_i2) v(dac_i3) v(dac_i4) v(dac_i5)
save v(dac_q0) v(dac_q1) v(dac_q2) v(dac_q3) v(dac_q4) v(dac_q5)
tran 10p 850n 0 10p
let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)
let supply = vecmax(v(vdd))
let code_i = (32*v(dac_i5) + 16*v(dac_i4) + 8*v(dac_i3) + 4*v(dac_i2) + 2*v(dac_i1) + v(dac_i0))/supply
let code_q = (32*v(dac_q5) + 16*v(dac_q4) + 8*v(dac_q3) + 4*v(dac_q2) + 2*v(dac_q1) + v(dac_q0))/supply

* The injected offset is read at mid code over the 20 ns before each search's first decision
* (strobes at 240 and 600 ns). With about 20 uA into one summing node the summing-node servo is
* still moving when reset is released at 160 ns, and the IF reaches its offset about 50 ns later.

* first search, offset injected with one sign
meas tran before_i avg if_i from=220n to=240n
meas tran tdone when v(done)=0.8 rise=1
meas tran after_i avg if_i from=465n to=485n
meas tran after_q avg if_q from=465n to=485n
let injected_mv = 1000*before_i
let residual_mv = 500*(abs(after_i) + abs(after_q) + abs(abs(after_i) - abs(after_q))) + 0*tdone
echo "injected_mv = $&injected_mv"
echo "residual_mv = $&residual_mv"
meas tran final_i find code_i at=480n
meas tran final_q find code_q at=480n
echo "code_i = $&final_i"
echo "code_q = $&final_q"

* second search, offset injected with the other sign
meas tran before_i2 avg if_i from=580n to=600n
meas tran tdone2 when v(done)=0.8 rise=2
meas tran after_i2 avg if_i from=825n to=845n
meas tran after_q2 avg if_q from=825n to=845n
let injected_mv = 1000*before_i2
let residual_mv = 500*(abs(after_i2) + abs(after_q2) + abs(abs(after_i2) - abs(after_q2))) + 0*tdone2
echo "injected_mv = $&injected_mv"
echo "residual_mv = $&residual_mv"
meas tran final_i2 find code_i at=840n
meas tran final_q2 find code_q at=840n
echo "code_i = $&final_i2"
echo "code_q = $&final_q2"
.endc
.end
