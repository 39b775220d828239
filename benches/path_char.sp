woomix mixer path characterization: G_c, node x and branch current at one RF phase
* RF sits exactly at twice the LO, so the IF is DC and its size follows the RF phase.
* woomix.characterize runs this deck at four phases and takes G_c from the four DC currents.
.include ../circuits/lo_driver.spice
.include ../circuits/mixer_core.spice
.include ../circuits/bias.spice
.param phase=0 arf=0.02
.param flo=1.215e9 tlo={1/flo} tedge=50p

vdd vdd 0 {vdd}

* bench LO phases through 50 ohm
vl0 s0 0 pulse(0 {vdd} {0*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl45 s45 0 pulse(0 {vdd} {1*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl180 s180 0 pulse(0 {vdd} {4*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl225 s225 0 pulse(0 {vdd} {5*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rl0 s0 lo0 50
rl45 s45 lo45 50
rl180 s180 lo180 50
rl225 s225 lo225 50
xlo lo0 lo45 lo180 lo225 lo0b lo45b lo180b lo225b vdd 0 lo_driver

* replica biases from the bias block
ibias vdd ibias dc 10u
xbias ibias vbrf vbpair vbn vbdac vocm vsum vdd 0 bias

* differential RF on the transconductor gates, riding on vbrf
vrfp rfp vbrf dc 0 sin(0 {arf/2} {2*flo} 0 0 {phase})
vrfn rfn vbrf dc 0 sin(0 {-arf/2} {2*flo} 0 0 {phase})

* bleeders off, summing nodes held at vsum
vbp vbp 0 {vdd}
vsip sip 0 1.1
vsin sin 0 1.1
vsqp sqp 0 1.1
vsqn sqn 0 1.1
xm rfp rfn lo0b lo45b lo180b lo225b sip sin sqp sqn vbpair vbp vbp vdd 0 mixer_core

.control
set num_threads=1
save v(xm.xi.xp) v(xm.xi.ga) v(xm.xi.gb) v(vbrf) v(vbpair) i(vsip) i(vsin) i(vsqp) i(vsqn)
tran 1p 20.57n 0
meas tran isp avg i(vsip) from=12.345n to=20.575n
meas tran isn avg i(vsin) from=12.345n to=20.575n
meas tran iqp avg i(vsqp) from=12.345n to=20.575n
meas tran iqn avg i(vsqn) from=12.345n to=20.575n
meas tran xmin min v(xm.xi.xp) from=12.345n to=20.575n
meas tran xmax max v(xm.xi.xp) from=12.345n to=20.575n
meas tran gmin min v(xm.xi.ga) from=12.345n to=20.575n
meas tran gmax max v(xm.xi.ga) from=12.345n to=20.575n
meas tran vbrf_v avg v(vbrf) from=12.345n to=20.575n
meas tran vbpair_v avg v(vbpair) from=12.345n to=20.575n
set wr_singlescale
set wr_vecnames
wrdata path_char_wave.txt v(xm.xi.xp) v(xm.xi.ga) v(xm.xi.gb)
.endc
.end
