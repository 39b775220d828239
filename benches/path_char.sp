woomix mixer path characterization: G_c, node x and branch current at one RF phase
* RF sits exactly at twice the LO, so the IF is DC and its size follows the RF phase.
* woomix.characterize runs this deck at three phases and takes G_c from the three DC currents.
.include ../circuits/lo_driver.spice
.include ../circuits/mixer_core.spice
.include ../circuits/bias.spice
.param phase=0 arf=0.02
.param flo=1.215e9 tlo={1/flo} tedge=50p
.csparam vdd_bench={vdd}

vdd vdd 0 {vdd}

* LO drivers and last inverters on their own supplies, to read their current
vddlo vddlo 0 {vdd}
vddcore vddcore 0 {vdd}

* bench LO phases through 50 ohm
vl0 s0 0 pulse(0 {vdd} {0*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl45 s45 0 pulse(0 {vdd} {1*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl180 s180 0 pulse(0 {vdd} {4*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl225 s225 0 pulse(0 {vdd} {5*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rl0 s0 lo0 50
rl45 s45 lo45 50
rl180 s180 lo180 50
rl225 s225 lo225 50
xlo lo0 lo45 lo180 lo225 lo0b lo45b lo180b lo225b vddlo 0 lo_driver

* replica biases from the bias block
ibias vdd ibias dc 10u
xbias ibias vbrf vbpair vbn vbdac vocm vsum vdd 0 bias

* differential RF on the transconductor gates, riding on vbrf
vrfp rfp vbrf dc 0 sin(0 {arf/2} {2*flo} 0 0 {phase})
vrfn rfn vbrf dc 0 sin(0 {-arf/2} {2*flo} 0 0 {phase})

* Bleeders off (gates at vdd), so vddcore feeds only the last LO inverters.
* Summing nodes held at vsum.
vbp vbp 0 {vdd}
vsip sip 0 1.1
vsin sin 0 1.1
vsqp sqp 0 1.1
vsqn sqn 0 1.1
xm rfp rfn lo0b lo45b lo180b lo225b sip sin sqp sqn vbpair vbp vbp vddcore 0 mixer_core

* Two windows of ten LO periods each, 73 to 83 and 85 to 95 periods after the LO starts
* (60.08 to 68.31 ns and 69.96 to 78.19 ns). The gate bias needs about ten of its 6 ns
* time constants and vbpair longer, so nothing earlier is steady state.
.control
set num_threads=1
save v(xm.xp_i) v(xm.ga_i) v(xm.gb_i) v(lo0b) v(xm.la_i) v(vbrf) v(vbpair) i(vsip) i(vsin) i(vsqp) i(vsqn) i(vddlo) i(vddcore)
tran 1p 78.19n 0

meas tran isp_a avg i(vsip) from=60.0823n to=68.3128n
meas tran isn_a avg i(vsin) from=60.0823n to=68.3128n
meas tran iqp_a avg i(vsqp) from=60.0823n to=68.3128n
meas tran iqn_a avg i(vsqn) from=60.0823n to=68.3128n

meas tran isp avg i(vsip) from=69.9588n to=78.1893n
meas tran isn avg i(vsin) from=69.9588n to=78.1893n
meas tran iqp avg i(vsqp) from=69.9588n to=78.1893n
meas tran iqn avg i(vsqn) from=69.9588n to=78.1893n
meas tran xmin min v(xm.xp_i) from=69.9588n to=78.1893n
meas tran xmax max v(xm.xp_i) from=69.9588n to=78.1893n
meas tran gmin min v(xm.ga_i) from=69.9588n to=78.1893n
meas tran gmax max v(xm.ga_i) from=69.9588n to=78.1893n
meas tran vbrf_v avg v(vbrf) from=69.9588n to=78.1893n
meas tran vbpair_v avg v(vbpair) from=69.9588n to=78.1893n
meas tran ilo avg i(vddlo) from=69.9588n to=78.1893n
meas tran icore avg i(vddcore) from=69.9588n to=78.1893n

* LO edges at the last inverter's input, 10 to 90% of the supply, and its output swing
let low = 0.1*vdd_bench
let high = 0.9*vdd_bench
meas tran lob_min min v(lo0b) from=69.9588n to=78.1893n
meas tran lob_max max v(lo0b) from=69.9588n to=78.1893n
meas tran lob_rise trig v(lo0b) val=$&low rise=90 targ v(lo0b) val=$&high rise=90
meas tran lob_fall trig v(lo0b) val=$&high fall=90 targ v(lo0b) val=$&low fall=90
meas tran la_min min v(xm.la_i) from=69.9588n to=78.1893n
meas tran la_max max v(xm.la_i) from=69.9588n to=78.1893n

* x and gate a over the last two LO periods, for the waveform figure
set wr_singlescale
set wr_vecnames
wrdata path_char_wave.txt v(xm.xp_i) v(xm.ga_i) v(xm.gb_i)

* transconductor saturation edge at its DC bias
op
print @m.xm.xgp_i.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
