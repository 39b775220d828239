woomix whole circuit at mid DAC code: two tones giving 10 and 11 MHz IF, after 155 ns of settling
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
.param frf=2.44e9 frf2=2.441e9 prf_dbm=-25
.param vemf={sqrt(8*50*1e-3*pwr(10,prf_dbm/10))}
.csparam frf={frf}
.csparam frf2={frf2}
.csparam flo={flo}
.csparam vemf={vemf}

* RF port, each tone with the EMF of prf_dbm available power
vrf srf srf2 dc 0 sin(0 {vemf} {frf})
vrf2 srf2 0 dc 0 sin(0 {vemf} {frf2})
rrf srf rf 50

.include whole_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn)

* 155 ns of settling, then one whole period of the 1 MHz tone spacing
tran 10p 1.16u 0 10p
wrdata two_tone.txt v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn)

* tone frequencies and the EMF of each tone beside the record, for its post step
set numdgt=12
print frf frf2 flo vemf > two_tone.tone
.endc
.end
