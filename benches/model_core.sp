woomix model block: balun, LO drivers, extracted mixer core and bias at RF levels stepped in time
.include ../circuits/balun.spice
.include ../circuits/lo_driver.spice
.include ../circuits/mixer_core.spice
.include ../circuits/bias.spice

* RF sits at exactly twice the LO, so the IF is DC and follows the RF phase. benches/model.py
* runs this deck at three phases and takes G_c, its angle and the balun's gain from them.
.param flo=1.215e9 tlo={1/flo} tedge=50p phase=0
.param vsum_bench={11*vdd/18}

* Port levels (available power, dBm) and their steps, in LO periods. The RF is off for the first 70 periods (the
* pair-gate networks settle in about ten of their 6 ns time constants), then each level holds
* for 16 periods: 6 for the balun's tank and node x, then two windows of 5 for the fit.
.param dbm1=-40 dbm2=-24 dbm3=-18 dbm4=-12 dbm5=-6
.param emf1={sqrt(8*50*1e-3*pwr(10,dbm1/10))} emf2={sqrt(8*50*1e-3*pwr(10,dbm2/10))}
.param emf3={sqrt(8*50*1e-3*pwr(10,dbm3/10))} emf4={sqrt(8*50*1e-3*pwr(10,dbm4/10))}
.param emf5={sqrt(8*50*1e-3*pwr(10,dbm5/10))}
.param toff={70*tlo} tstep={16*tlo} tramp={tlo}

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u
xbias ibias vbrf vbpair vbn vbdac vocm vsum vdd 0 bias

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

* RF port: a sine at 2 flo whose EMF steps through the levels
vamp amp 0 pwl(0 0 {toff} 0 {toff+tramp} {emf1} {toff+tstep} {emf1} {toff+tstep+tramp} {emf2}
+ {toff+2*tstep} {emf2} {toff+2*tstep+tramp} {emf3} {toff+3*tstep} {emf3} {toff+3*tstep+tramp} {emf4}
+ {toff+4*tstep} {emf4} {toff+4*tstep+tramp} {emf5})
bport src 0 v = v(amp)*sin(2*pi*2*flo*time + pi*phase/180)
rport src rf 50
xbal rf rfp rfn vbrf 0 balun

* the whole circuit's wire loads on the gates and vbpair
cwrfp rfp 0 15f
cwrfn rfn 0 15f
cwbias vbpair 0 10f

* Summing nodes held at the servo's target, bleeders off (gates at vdd)
vbp vbp 0 {vdd}
vsip sip 0 {vsum_bench}
vsin sin 0 {vsum_bench}
vsqp sqp 0 {vsum_bench}
vsqn sqn 0 {vsum_bench}
xm rfp rfn lo0b lo45b lo180b lo225b sip sin sqp sqn vbpair vbp vbp vdd 0 mixer_core

* A 5 ps step keeps the currents' window means within 0.1% of a 1 ps run at four times the speed.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(rfp) v(rfn) i(vsip) i(vsin) i(vsqp) i(vsqn)
tran 5p 123.46n 0 5p
wrdata model_core.txt v(rf) v(rfp) v(rfn) i(vsip) i(vsin) i(vsqp) i(vsqn)
.endc
.end
