woomix whole circuit: supply ramp, SAR offset search after reset, then a 2.44 GHz tone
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
.param frf=2.44e9 prf_dbm=-40 ton=490n
* source EMF for the available power into 50 ohm
.param vemf={sqrt(8*50*1e-3*pwr(10,prf_dbm/10))}
.csparam frf={frf}
.csparam flo={flo}
.csparam vemf={vemf}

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

* RF port, silent until after the search
vrf srf 0 dc 0 sin(0 {vemf} {frf} {ton})
rrf srf rf 50

* tone at frf during the search (make rf_during_search), exactly zero at the default level
.param search_dbm=-999
.param search_emf={search_dbm > -200 ? sqrt(8*50*1e-3*pwr(10,search_dbm/10)) : 0}
* It is the Norton form of a second 50 ohm source (rrf, with srf at 0 V until ton), on from the
* release of reset to 5 ns after the last decision at 440 ns, so that the IF has settled before the
* residual is read from 465 ns, where a 10 MHz tone would not average out.
bsearch 0 rf i={search_emf/50}*sin(2*pi*{frf}*(time-160n))*u(time-160n)*u(445n-time)

* 25 MHz calibration clock, rising at 20 ns + k 40 ns, reset released at 160 ns
vclk clk 0 pulse(0 {vdd} 20n 50p 50p {20n-50p} 40n)
vrst rst_n 0 pwl(0 0 160n 0 160.05n {vdd})

xdut rf lo0 lo45 lo180 lo225 ibias
+ dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5
+ strobe if_ip if_in if_qp if_qn cmp_i cmp_q vdd 0 woomix

* KLU gives the same waveforms as the default solver in less time. The noise deck keeps the
* default, which .noise needs.
.option klu

.control
set num_threads=1
save v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(done) v(strobe) v(vdd) i(vdd)
tran 10p 610n 0 10p

let if_i = v(if_ip) - v(if_in)
let if_q = v(if_qp) - v(if_qn)

* Offset before and after the search, LO ripple averaged out. The offset before is read at mid code
* over the 20 ns ahead of the first decision (strobe at 240 ns), because with the reference current
* ramping up with the supply the IF is still settling at the release of reset.
meas tran before_i avg if_i from=220n to=240n
meas tran before_q avg if_q from=220n to=240n
meas tran tdone when v(done)=0.8 rise=1
meas tran after_i avg if_i from=465n to=485n
meas tran after_q avg if_q from=465n to=485n
let before_mv = 500*(abs(before_i) + abs(before_q) + abs(abs(before_i) - abs(before_q)))
let residual_mv = 500*(abs(after_i) + abs(after_q) + abs(abs(after_i) - abs(after_q))) + 0*tdone
echo "before_mv = $&before_mv"
echo "residual_mv = $&residual_mv"

* supply power with the LO running, after calibration
meas tran supply avg v(vdd) from=505n to=605n
meas tran idd avg i(vdd) from=505n to=605n
let power_mw = -1000*supply*idd
echo "power_mw = $&power_mw"

set wr_singlescale
set wr_vecnames
wrdata system_tone.txt v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn) v(done) v(strobe)

* tone frequencies and source EMF beside the record, for its post step
set numdgt=12
print frf flo vemf > system_tone.tone
unset numdgt
.endc
.end
