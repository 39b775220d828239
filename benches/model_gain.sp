woomix model bench: whole circuit at mid DAC code, one tone at -40 dBm, for the model's gain comparison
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
.param frf=2.44e9 prf_dbm=-40
.param vemf={sqrt(8*50*1e-3*pwr(10,prf_dbm/10))}
.csparam frf={frf}
.csparam flo={flo}
.csparam vemf={vemf}

* RF port
vrf srf 0 dc 0 sin(0 {vemf} {frf})
rrf srf rf 50

.include whole_circuit.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn)
tran 10p 260n 0 10p
wrdata model_gain.txt v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn)

* tone frequencies and source EMF beside the record, for the gain
set numdgt=12
print frf flo vemf > model_gain.tone
unset numdgt
.endc
.end
