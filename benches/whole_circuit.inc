* woomix whole circuit with the LO running, DAC at mid code and comparators idle; the deck adds the RF source
vdd vdd 0 {vdd}
ibias vdd ibias dc 10u

* synthesizer LO phases, 50 ohm lines
vl0 s0 0 pulse(0 {vdd} {0*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl45 s45 0 pulse(0 {vdd} {1*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl180 s180 0 pulse(0 {vdd} {4*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl225 s225 0 pulse(0 {vdd} {5*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rl0 s0 lo0 50
rl45 s45 lo45 50
rl180 s180 lo180 50
rl225 s225 lo225 50

* DAC at mid code 100000 and comparators idle, as logic levels through 1 kohm
vhi hi 0 {vdd}
rd5i hi dac_i5 1k
rd5q hi dac_q5 1k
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

* KLU gives the same waveforms as the default solver in less time. The noise deck keeps the
* default, which .noise needs.
.option klu
