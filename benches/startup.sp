woomix start-up: supply ramp with the LO running, the LO started late, and the reference current started late
.include ../circuits/balun.spice
.include ../circuits/lo_driver.spice
.include ../circuits/mixer_core.spice
.include ../circuits/ota.spice
.include ../circuits/tia.spice
.include ../circuits/dac.spice
.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include ../circuits/woomix.spice

.param flo=1.215e9 tlo={1/flo} tedge=50p
* LO start: 0, or after the supply and bias have settled
.param lo_start=0
* reference current start: with the supply, or after it for a late reference
.param tref=1p

* Supply ramps over 20 ns as in the system bench. The dc values serve the operating point only,
* which the bias nodes' targets come from.
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})
* reference current from a source on the same supply: it ramps with the supply, and 10 Mohm
* across it stands for the reference's output resistance (about 0.1 uA more at the diode)
ibias vdd iref dc 10u pwl(0 0 {tref} 0 {tref+20n} 10u)
rbias vdd iref 10meg
* senses the reference current into the chip
vref iref ibias dc 0

* synthesizer LO phases, 50 ohm lines, held low until lo_start
vl0 s0 0 pulse(0 {vdd} {lo_start+0*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl45 s45 0 pulse(0 {vdd} {lo_start+1*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl180 s180 0 pulse(0 {vdd} {lo_start+4*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl225 s225 0 pulse(0 {vdd} {lo_start+5*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rl0 s0 lo0 50
rl45 s45 lo45 50
rl180 s180 lo180 50
rl225 s225 lo225 50

* RF port terminated and silent
rrf rf 0 50

* DAC at mid code 100000 and comparators idle, as logic levels through 1 kohm
rd5i vdd dac_i5 1k
rd5q vdd dac_q5 1k
rdi0 dac_i0 0 1k
rdi1 dac_i1 0 1k
rdi2 dac_i2 0 1k
rdi3 dac_i3 0 1k
rdi4 dac_i4 0 1k
rdq0 dac_q0 0 1k
rdq1 dac_q1 0 1k
rdq2 dac_q2 0 1k
rdq3 dac_q3 0 1k
rdq4 dac_q4 0 1k
rstb strobe 0 1k

xdut rf lo0 lo45 lo180 lo225 ibias
+ dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5
+ strobe if_ip if_in if_qp if_qn cmp_i cmp_q vdd 0 woomix

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(lo0) i(vref) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.vocm) v(xdut.vsum) v(xdut.vbn) v(xdut.vbrf)
+ v(xdut.vbpair) v(xdut.vbdac) v(xdut.vbp_i) v(xdut.vbp_q) v(xdut.sum_ip) v(xdut.sum_in) v(xdut.sum_qp) v(xdut.sum_qn)

* operating point with the supply and reference at their dc values and the LO idle
op
let vbn = v(xdut.vbn)
let vbrf = v(xdut.vbrf)
let vbpair = v(xdut.vbpair)
let vbdac = v(xdut.vbdac)
print vbn vbrf vbpair vbdac > startup_op.txt

* LO running through the supply ramp
* A 20 ps step cap is enough here, since every figure is an average over the LO period.
tran 20p 400n 0 20p
wrdata startup_running.txt v(vdd) v(lo0) i(vref) v(xdut.vocm) v(xdut.vsum) v(xdut.vbn) v(xdut.vbrf) v(xdut.vbpair)
+ v(xdut.vbdac) v(xdut.vbp_i) v(xdut.vbp_q) v(xdut.sum_ip) v(xdut.sum_in) v(xdut.sum_qp) v(xdut.sum_qn)
+ v(if_ip) v(if_in) v(if_qp) v(if_qn)

* LO idle until the bias has settled, as while the synthesizer locks
alterparam lo_start=200n
reset
tran 20p 500n 0 20p
wrdata startup_late_lo.txt v(vdd) v(lo0) i(vref) v(xdut.vocm) v(xdut.vsum) v(xdut.vbn) v(xdut.vbrf) v(xdut.vbpair)
+ v(xdut.vbdac) v(xdut.vbp_i) v(xdut.vbp_q) v(xdut.sum_ip) v(xdut.sum_in) v(xdut.sum_qp) v(xdut.sum_qn)
+ v(if_ip) v(if_in) v(if_qp) v(if_qn)

* reference current 200 ns after the supply, LO running from the start
* The bias starts over when the reference arrives, so this record runs as long after it as the
* first one does after the supply.
alterparam lo_start=0
alterparam tref=200n
reset
tran 20p 600n 0 20p
wrdata startup_late_reference.txt v(vdd) v(lo0) i(vref) v(xdut.vocm) v(xdut.vsum) v(xdut.vbn) v(xdut.vbrf) v(xdut.vbpair)
+ v(xdut.vbdac) v(xdut.vbp_i) v(xdut.vbp_q) v(xdut.sum_ip) v(xdut.sum_in) v(xdut.sum_qp) v(xdut.sum_qn)
+ v(if_ip) v(if_in) v(if_qp) v(if_qn)
.endc
.end
