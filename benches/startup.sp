woomix start-up: supply ramp 0 to vdd in 1 us with the LO inputs static
.include ../circuits/balun.spice
.include ../circuits/lo_driver.spice
.include ../circuits/mixer_core.spice
.include ../circuits/ota.spice
.include ../circuits/tia.spice
.include ../circuits/dac.spice
.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include ../circuits/woomix.spice

vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias dc 10u

* LO inputs held low, RF port terminated
rl0 lo0 0 50
rl45 lo45 0 50
rl180 lo180 0 50
rl225 lo225 0 50
rrf rf 0 50

* DAC at mid code 100000, comparators idle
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
save v(vdd) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(xdut.vocm) v(xdut.vsum) v(xdut.vbn) v(xdut.vbrf)
+ v(xdut.vbpair) v(xdut.vbdac) v(xdut.vbp_i) v(xdut.vbp_q) v(xdut.sum_ip) v(xdut.sum_in) v(xdut.sum_qp) v(xdut.sum_qn)
tran 1n 3u 0 1n uic
let vocm = v(xdut.vocm)
let vsum = v(xdut.vsum)
let vbn = v(xdut.vbn)
let vbrf = v(xdut.vbrf)
let vbpair = v(xdut.vbpair)
let vbdac = v(xdut.vbdac)
let vbp_i = v(xdut.vbp_i)
let vbp_q = v(xdut.vbp_q)
let sum_ip = v(xdut.sum_ip)
let sum_in = v(xdut.sum_in)
let sum_qp = v(xdut.sum_qp)
let sum_qn = v(xdut.sum_qn)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdd vocm vsum vbn vbrf vbpair vbdac vbp_i vbp_q sum_ip sum_in sum_qp sum_qn if_ip if_in if_qp if_qn
.endc
.end
