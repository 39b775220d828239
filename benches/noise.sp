woomix DSB noise figure, an estimate from .noise at 32 frozen LO phases (ngspice has no periodic noise analysis)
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

* timeline in half-rate LO periods
* probe run: LO alone, summing nodes clamped, current taken over periods 8 and 9
* main run: settle, frozen period, tone, IF settle, 101 ns record
.param probe_periods=10
* The frozen period starts 70 ns in. At 11.5 ns the 80/0.5 core's gates sat 7 to 18 mV above
* vbpair and the summing nodes still drifted by 25 mV over the tone record.
.param settle_periods=85
.param tone_on={(settle_periods+1)*tlo}
.param tone_from={(settle_periods+13)*tlo}
.param tstop={tone_from+101n}

.csparam frf={frf}
.csparam flo={flo}
.csparam vemf={vemf}
.csparam tstep={tlo/32}
.csparam tprobe={probe_periods*tlo}
.csparam tstop={tstop}
.csparam first_phase={32*settle_periods}
.csparam tone_first={32*(settle_periods+13)}
.csparam phases=32
.csparam tlo={tlo}
.csparam tedge={tedge}

* The operating point has every LO phase low, so the coupling caps start this far below
* their running charge. With 0.42 vdd the gates are within 10 mV of their running mean by
* the frozen period at tt and ss_hot.
.csparam vprecharge={0.42*vdd}

vdd vdd 0 {vdd}
ibias vdd ibias dc 10u

* synthesizer LO phases, 50 ohm lines
vl0 s0 0 dc 0 pulse(0 {vdd} {0*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl45 s45 0 dc 0 pulse(0 {vdd} {1*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl180 s180 0 dc 0 pulse(0 {vdd} {4*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vl225 s225 0 dc 0 pulse(0 {vdd} {5*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rl0 s0 lo0 50
rl45 s45 lo45 50
rl180 s180 lo180 50
rl225 s225 lo225 50

* RF port, tone after the frozen period
vrf srf 0 dc 0 ac 1 sin(0 {vemf} {frf} {tone_on})
rrf srf rf 50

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

* Pair-gate currents. They return to vbpair, so a gate sits at vbpair plus the drop on its
* bias resistor and the replica is left alone. They precharge the coupling caps in the main
* run's operating point and hold a gate at a frozen phase. Both are set in the control block.
igai xdut.vbpair xdut.xcore.ga_i dc 0 pwl(0 0 10p 0)
igbi xdut.vbpair xdut.xcore.gb_i dc 0 pwl(0 0 10p 0)
igaq xdut.vbpair xdut.xcore.ga_q dc 0 pwl(0 0 10p 0)
igbq xdut.vbpair xdut.xcore.gb_q dc 0 pwl(0 0 10p 0)

* Clamps on the I summing nodes, 1 ohm in the probe run and 1e12 ohm otherwise
rclip xdut.sum_ip clip 1e12
rclin xdut.sum_in clin 1e12
vclip clip 0 dc 0
vclin clin 0 dc 0

* Summing-node currents, sunk at time zero only. The servo takes them up in the operating
* point, so the bleeders start at the current that the running mixer draws.
* A preset goes in both the dc value and the pwl at time zero. ngspice 45 takes the dc value
* when Newton or gmin stepping converges, and the t = 0 value when it falls back to a
* transient operating point.
isip xdut.sum_ip 0 dc 0 pwl(0 0 10p 0)
isin xdut.sum_in 0 dc 0 pwl(0 0 10p 0)
isqp xdut.sum_qp 0 dc 0 pwl(0 0 10p 0)
isqn xdut.sum_qn 0 dc 0 pwl(0 0 10p 0)

* Frozen-point holds, open outside the phase loop. In the loop the 1 ohm series resistors
* pin the summing-node common mode and the servo integrator (node first) of each TIA to their
* running values at DC only. A 1 H inductor is 63 Mohm at 10 MHz, so the holds add neither
* loop gain nor noise to the .noise run. The common-mode hold feeds back through current
* sources, so the differential summing-node voltage stays free.
ecmi cmi 0 vol='(v(xdut.sum_ip) + v(xdut.sum_in))/2'
ecmq cmq 0 vol='(v(xdut.sum_qp) + v(xdut.sum_qn))/2'
rhci cmi hci_r 1e12
rhcq cmq hcq_r 1e12
lhci hci_r hci 1
lhcq hcq_r hcq 1
vhci hci 0 dc 0
vhcq hcq 0 dc 0
fhcip xdut.sum_ip 0 vhci 0.5
fhcin xdut.sum_in 0 vhci 0.5
fhcqp xdut.sum_qp 0 vhcq 0.5
fhcqn xdut.sum_qn 0 vhcq 0.5
vhfi hfi 0 dc 0
vhfq hfq 0 dc 0
rhfi hfi hfi_r 1e12
rhfq hfq hfq_r 1e12
lhfi hfi_r xdut.xtia_i.first 1
lhfq hfq_r xdut.xtia_q.first 1

xdut rf lo0 lo45 lo180 lo225 ibias
+ dac_i0 dac_i1 dac_i2 dac_i3 dac_i4 dac_i5 dac_q0 dac_q1 dac_q2 dac_q3 dac_q4 dac_q5
+ strobe if_ip if_in if_qp if_qn cmp_i cmp_q vdd 0 woomix

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
unset appendwrite

* Every operating point of this circuit needs gmin stepping, so skip the plain Newton
* attempt that always fails first. It saves about 1 s a phase.
option noopiter

setplot new
set benchplot = $curplot

* bias resistor I-V from +30 and -30 uA, quadratic
let probe = 30u
let passes = 0
while passes lt 2
  alter igai dc = $&probe
  alter igbi dc = $&probe
  alter igaq dc = $&probe
  alter igbq dc = $&probe
  op
  let gai_op = v(xdut.xcore.ga_i) - v(xdut.vbpair)
  let gbi_op = v(xdut.xcore.gb_i) - v(xdut.vbpair)
  let gaq_op = v(xdut.xcore.ga_q) - v(xdut.vbpair)
  let gbq_op = v(xdut.xcore.gb_q) - v(xdut.vbpair)
  let vbpair_op = v(xdut.vbpair)
  let sum_op = (v(xdut.sum_ip) + v(xdut.sum_in))/2
  set opplot = $curplot
  setplot $benchplot
  let drop = vector(4)
  let drop[0] = {$opplot}.gai_op
  let drop[1] = {$opplot}.gbi_op
  let drop[2] = {$opplot}.gaq_op
  let drop[3] = {$opplot}.gbq_op
  if passes eq 0
    let up = drop
  else
    let down = drop
  end
  let vbpair_op = {$opplot}.vbpair_op
  let sum_op = {$opplot}.sum_op
  destroy $opplot
  let probe = -probe
  let passes = passes + 1
end
let slope = (up - down)/(2*abs(probe))
let bow = (up + down)/(2*probe*probe)

* precharge currents
let target = -vprecharge + 0*slope
let current = target/slope
let current = target/(slope + bow*current)
let current = target/(slope + bow*current)
let value = current[0]
alter igai dc = $&value
alter @igai[pwl] = [ 0 $&value 10p 0 ]
let value = current[1]
alter igbi dc = $&value
alter @igbi[pwl] = [ 0 $&value 10p 0 ]
let value = current[2]
alter igaq dc = $&value
alter @igaq[pwl] = [ 0 $&value 10p 0 ]
let value = current[3]
alter igbq dc = $&value
alter @igbq[pwl] = [ 0 $&value 10p 0 ]

* Extra current that the running mixer draws from each summing node. The servo would take
* microseconds to follow it, and at ss_hot the nodes fall to ground first, so it is
* measured with the nodes clamped at their operating point and sunk at time zero later.
let value = sum_op
alter vclip dc = $&value
alter vclin dc = $&value
alter rclip = 1
alter rclin = 1
save i(vclip) i(vclin)
tran $&tstep $&tprobe 0 10p
set tranplot = $curplot
linearize
set probeplot = $curplot
let clamp = (i(vclip) + i(vclin))/2
let sink = clamp[0] - mean(clamp[256,319])
setplot $benchplot
let sink = {$probeplot}.sink
destroy $tranplot $probeplot
delete all
alter rclip = 1e12
alter rclin = 1e12

let sink_ua = 1e6*sink
echo running mixer draws $&sink_ua uA more from each summing node, sunk at time zero
let value = sink
alter isip dc = $&value
alter isin dc = $&value
alter isqp dc = $&value
alter isqn dc = $&value
alter @isip[pwl] = [ 0 $&value 10p 0 ]
alter @isin[pwl] = [ 0 $&value 10p 0 ]
alter @isqp[pwl] = [ 0 $&value 10p 0 ]
alter @isqn[pwl] = [ 0 $&value 10p 0 ]

* running state
save v(if_ip) v(if_in) v(s0) v(s45) v(s180) v(s225) v(xdut.vbpair) v(xdut.sum_ip)
save v(xdut.xcore.ga_i) v(xdut.xcore.gb_i) v(xdut.xcore.ga_q) v(xdut.xcore.gb_q)
save v(xdut.xcore.xp_i) v(xdut.xcore.xp_q)
save v(xdut.sum_in) v(xdut.sum_qp) v(xdut.sum_qn) v(xdut.xtia_i.first) v(xdut.xtia_q.first)
tran $&tstep $&tstop 0 10p
set tranplot = $curplot
delete all
linearize
set runplot = $curplot
destroy $tranplot

* gain record, the settled tone only
let last = length(time) - 1
let tone_time = time[tone_first,last]
let tone_ip = v(if_ip)[tone_first,last]
let tone_in = v(if_in)[tone_first,last]
let sum_tone = v(xdut.sum_ip)[tone_first,last]

* state at the phases
let last_phase = first_phase + phases - 1
let phase_time = time[first_phase,last_phase]
let lo0_run = v(s0)[first_phase,last_phase]
let lo45_run = v(s45)[first_phase,last_phase]
let lo180_run = v(s180)[first_phase,last_phase]
let lo225_run = v(s225)[first_phase,last_phase]
let gai_run = v(xdut.xcore.ga_i)[first_phase,last_phase]
let gbi_run = v(xdut.xcore.gb_i)[first_phase,last_phase]
let gaq_run = v(xdut.xcore.ga_q)[first_phase,last_phase]
let gbq_run = v(xdut.xcore.gb_q)[first_phase,last_phase]
let xi_run = v(xdut.xcore.xp_i)[first_phase,last_phase]
let xq_run = v(xdut.xcore.xp_q)[first_phase,last_phase]
let sum_run = v(xdut.sum_ip)[first_phase,last_phase]
let vbpair_run = v(xdut.vbpair)[first_phase,last_phase]
let cmi_all = (v(xdut.sum_ip) + v(xdut.sum_in))/2
let cmq_all = (v(xdut.sum_qp) + v(xdut.sum_qn))/2
let cmi_run = cmi_all[first_phase,last_phase]
let cmq_run = cmq_all[first_phase,last_phase]
let firsti_run = v(xdut.xtia_i.first)[first_phase,last_phase]
let firstq_run = v(xdut.xtia_q.first)[first_phase,last_phase]

setplot new
set toneplot = $curplot
let time = {$runplot}.tone_time
let if_ip = {$runplot}.tone_ip
let if_in = {$runplot}.tone_in
let emf = vemf + 0*time
setscale time
wrdata noise_tone.txt if_ip if_in emf

* tone frequencies and source EMF beside the record, for its post step
set numdgt=12
print frf flo vemf > noise_tone.tone
unset numdgt

setplot $benchplot
let phase_time = {$runplot}.phase_time
let lo0_run = {$runplot}.lo0_run
let lo45_run = {$runplot}.lo45_run
let lo180_run = {$runplot}.lo180_run
let lo225_run = {$runplot}.lo225_run
let gai_run = {$runplot}.gai_run
let gbi_run = {$runplot}.gbi_run
let gaq_run = {$runplot}.gaq_run
let gbq_run = {$runplot}.gbq_run
let xi_run = {$runplot}.xi_run
let xq_run = {$runplot}.xq_run
let sum_run = {$runplot}.sum_run
let vbpair_run = {$runplot}.vbpair_run
let cmi_run = {$runplot}.cmi_run
let cmq_run = {$runplot}.cmq_run
let firsti_run = {$runplot}.firsti_run
let firstq_run = {$runplot}.firstq_run
let sum_tone = {$runplot}.sum_tone
destroy $runplot $toneplot

* how far the transient is from its running state
let offset_i = 1e3*(mean(gai_run) + mean(gbi_run) - 2*mean(vbpair_run))/2
let offset_q = 1e3*(mean(gaq_run) + mean(gbq_run) - 2*mean(vbpair_run))/2
echo gate mean over vbpair in the frozen period: $&offset_i mV (I), $&offset_q mV (Q)
let ten_ns = 389
let sum_first = mean(sum_tone[0,ten_ns])
let tail_last = length(sum_tone) - 1
let tail_first = tail_last - ten_ns
let sum_last = mean(sum_tone[tail_first,tail_last])
let sum_frozen = mean(sum_run)
echo summing node sum_ip: $&sum_frozen V in the frozen period, $&sum_first V to $&sum_last V over the tone record

let n_dev = 0*phase_time
let error_xi = 0*phase_time
let error_xq = 0*phase_time
let error_gai = 0*phase_time
let error_gbi = 0*phase_time
let error_gaq = 0*phase_time
let error_gbq = 0*phase_time
let error_sum = 0*phase_time

* The noise run leaves its operating point in a plot of its own, so one solve a phase
* gives both the noise and the distance from the running state.
option keepopinfo

* A frozen point that misses gmin and source stepping falls back to a transient operating
* point, which runs every source from its t = 0 value. Every source is therefore made
* constant at its frozen value, or such a point lands with the LO low, the gates at the
* precharge and the summing-node sinks on.
alter isip dc = 0
alter isin dc = 0
alter isqp dc = 0
alter isqn dc = 0
alter @isip[pwl] = [ 0 0 10p 0 ]
alter @isin[pwl] = [ 0 0 10p 0 ]
alter @isqp[pwl] = [ 0 0 10p 0 ]
alter @isqn[pwl] = [ 0 0 10p 0 ]
alter rhci = 1
alter rhcq = 1
alter rhfi = 1
alter rhfq = 1

let k = 0
while k lt phases
  * LO sources at their value at this phase
  let value = lo0_run[k]
  alter vl0 dc = $&value
  alter @vl0[pulse] = [ $&value $&value 0 $&tedge $&tedge $&tlo $&tlo ]
  let value = lo45_run[k]
  alter vl45 dc = $&value
  alter @vl45[pulse] = [ $&value $&value 0 $&tedge $&tedge $&tlo $&tlo ]
  let value = lo180_run[k]
  alter vl180 dc = $&value
  alter @vl180[pulse] = [ $&value $&value 0 $&tedge $&tedge $&tlo $&tlo ]
  let value = lo225_run[k]
  alter vl225 dc = $&value
  alter @vl225[pulse] = [ $&value $&value 0 $&tedge $&tedge $&tlo $&tlo ]

  * summing-node common mode and servo integrator at their running values
  let value = cmi_run[k]
  alter vhci dc = $&value
  let value = cmq_run[k]
  alter vhcq dc = $&value
  let value = firsti_run[k]
  alter vhfi dc = $&value
  let value = firstq_run[k]
  alter vhfq dc = $&value

  * gate currents from the bias resistor I-V
  let target = vector(4)
  let target[0] = gai_run[k] - vbpair_op
  let target[1] = gbi_run[k] - vbpair_op
  let target[2] = gaq_run[k] - vbpair_op
  let target[3] = gbq_run[k] - vbpair_op
  let current = target/slope
  let current = target/(slope + bow*current)
  let current = target/(slope + bow*current)

  let passes = 0
  let miss = 1
  while miss gt 0.5
    let value = current[0]
    alter igai dc = $&value
    alter @igai[pwl] = [ 0 $&value 10p $&value ]
    let value = current[1]
    alter igbi dc = $&value
    alter @igbi[pwl] = [ 0 $&value 10p $&value ]
    let value = current[2]
    alter igaq dc = $&value
    alter @igaq[pwl] = [ 0 $&value 10p $&value ]
    let value = current[3]
    alter igbq dc = $&value
    alter @igbq[pwl] = [ 0 $&value 10p $&value ]
    noise v(if_ip,if_in) vrf dec 1 10meg 10meg 1
    let density = onoise_spectrum*onoise_spectrum
    set noiseplot = $curplot
    setplot previous
    set opplot = $curplot
    let gai_op = v(xdut.xcore.ga_i)
    let gbi_op = v(xdut.xcore.gb_i)
    let gaq_op = v(xdut.xcore.ga_q)
    let gbq_op = v(xdut.xcore.gb_q)
    let xi_op = v(xdut.xcore.xp_i)
    let xq_op = v(xdut.xcore.xp_q)
    let sum_op = v(xdut.sum_ip)
    let hold_op = vector(4)
    let hold_op[0] = 1e6*i(vhci)
    let hold_op[1] = 1e6*i(vhcq)
    let hold_op[2] = 1e6*i(vhfi)
    let hold_op[3] = 1e6*i(vhfq)
    setplot $benchplot
    let hold = {$opplot}.hold_op
    let n_dev[k] = {$noiseplot}.density
    let error_xi[k] = 1e3*({$opplot}.xi_op - xi_run[k])
    let error_xq[k] = 1e3*({$opplot}.xq_op - xq_run[k])
    let error_gai[k] = 1e3*({$opplot}.gai_op - gai_run[k])
    let error_gbi[k] = 1e3*({$opplot}.gbi_op - gbi_run[k])
    let error_gaq[k] = 1e3*({$opplot}.gaq_op - gaq_run[k])
    let error_gbq[k] = 1e3*({$opplot}.gbq_op - gbq_run[k])
    let error_sum[k] = 1e3*({$opplot}.sum_op - sum_run[k])

    * one correction where a gate missed by more than 0.5 mV
    let gate_error = vector(4)
    let gate_error[0] = error_gai[k]
    let gate_error[1] = error_gbi[k]
    let gate_error[2] = error_gaq[k]
    let gate_error[3] = error_gbq[k]
    let miss = vecmax(abs(gate_error))
    let current = current - 1e-3*gate_error/slope
    let passes = passes + 1
    if passes gt 1
      let miss = 0
    end

    * device contributions of the phase that is kept
    if miss le 0.5
      setplot $noiseplot
      write noise_devices.raw
      set appendwrite
      setplot $benchplot
    end
    destroy $noiseplot $opplot
  end

  let time_ns = 1e9*phase_time[k]
  let errors = vector(6)
  let errors[0] = error_xi[k]
  let errors[1] = error_xq[k]
  let errors[2] = error_gai[k]
  let errors[3] = error_gbi[k]
  let errors[4] = error_gaq[k]
  let errors[5] = error_gbq[k]
  let worst = vecmax(abs(errors))
  let e0 = errors[0]
  let e1 = errors[1]
  let e2 = errors[2]
  let e3 = errors[3]
  let e4 = errors[4]
  let e5 = errors[5]
  let e6 = error_sum[k]
  echo frozen_error_mv = $&worst (phase $&k at $&time_ns ns, $&passes runs: x_i $&e0, x_q $&e1, gates $&e2 $&e3 $&e4 $&e5, sum_ip $&e6 mV)
  let h0 = hold[0]
  let h1 = hold[1]
  let h2 = hold[2]
  let h3 = hold[3]
  echo hold currents at phase $&k: common mode $&h0 $&h1 uA, integrator $&h2 $&h3 uA
  let k = k + 1
end

setscale phase_time
wrdata noise_phases.txt n_dev error_xi error_xq error_gai error_gbi error_gaq error_gbq error_sum
.endc
.end
